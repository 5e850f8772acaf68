package ifneeded weights 0.1 [list apply {{dir} {
    foreach file {sets.tcl loop.tcl ramp.tcl} {
        source [file join $dir $file]
    }
    package provide weights 0.1
}} $dir]
