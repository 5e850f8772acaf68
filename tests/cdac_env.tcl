# Inputs that signoff gives a cdac command bench, made here for the tests
# and for runs by hand: the header of a corner, .spiceinit and the variables.

namespace eval ::cdac_env {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable corners {
        sky130A {
            tt      {process tt vdd 1.8 temp 27 passives typ}
            ss_cold {process ss vdd 1.62 temp -40 passives high}
            ff_hot  {process ff vdd 1.98 temp 125 passives low}
        }
        ihp-sg13g2 {
            tt      {process tt vdd 1.2 temp 27 passives typ}
            ss_cold {process ss vdd 1.08 temp -40 passives wcs}
            ff_hot  {process ff vdd 1.32 temp 125 passives bcs}
        }
    }
}

# The header of a corner as signoff writes it.
proc ::cdac_env::header {path corner {seed ""} {kit sky130A}} {
    variable corners
    set setting [dict get $corners $kit $corner]
    set lines [list "* $corner" {*}[models_$kit $setting $seed]]
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}] klu" ".temp [dict get $setting temp]" \
        ".param vdd=[dict get $setting vdd]"
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# The kit section written out, with the passive corner swapped in.
proc ::cdac_env::models_sky130A {setting seed} {
    variable pdk
    set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    set file [open $library]
    set text [read $file]
    close $file
    set section [dict get $setting process][expr {$seed eq "" ? "" : "_mm"}]
    set start [string first "\n.lib $section\n" $text]
    if {$start < 0} {
        error "no section $section in $library"
    }
    set body [string range $text $start [string first "\n.endl" $text $start]]
    set passives [dict get $setting passives]
    if {$passives ne "typ"} {
        set body [string map [list res_nom res_$passives cap_nom cap_$passives \
            res_typical__cap_typical res_${passives}__cap_$passives] $body]
    }
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            lappend lines ".include [file join [file dirname $library] $name]"
        } elseif {[string match .* $line] && ![string match .lib* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# One .lib section of each corner file, the passives at the corner's cap,
# res and hbt setting.
proc ::cdac_env::models_ihp-sg13g2 {setting seed} {
    variable pdk
    set folder [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    set end [expr {$seed eq "" ? "" : "_mismatch"}]
    set process [dict get $setting process]
    set passives [dict get $setting passives]
    set lines {}
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end RES res_$passives$end \
            CAP cap_$passives$end HBT hbt_$passives$end DIO dio_$process] {
        lappend lines ".lib [file join $folder corner$file.lib] $section"
    }
    lappend lines ".include [file join $folder sg13g2_bondpad.lib]"
}

# Folder, header, .spiceinit and environment of one run.
proc ::cdac_env::prepare {folder corner netlist {seed ""} {kit sky130A}} {
    variable corners
    variable pdk
    file mkdir $folder
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    if {$kit eq "sky130A"} {
        lappend lines "set ngbehavior=hsa"
    } else {
        foreach path [lsort [glob -nocomplain -directory [file join $pdk $kit libs.tech ngspice osdi] *.osdi]] {
            lappend lines "osdi $path"
        }
    }
    set init [open [file join $folder .spiceinit] w]
    puts $init [join $lines \n]
    close $init
    dict create SIGNOFF_HEADER [header [file join $folder header.spice] $corner $seed $kit] \
        SIGNOFF_NETLIST [file normalize $netlist] SIGNOFF_DIR [file normalize $folder] \
        SIGNOFF_VDD [dict get $corners $kit $corner vdd] SIGNOFF_CORNER $corner SIGNOFF_SEED $seed \
        SPICE_USERINIT_DIR [file normalize $folder] PDK $kit
}

# Runs the command as signoff would, with ngspice replaced by a script that
# prints a stored output when one is given. Returns {exit-status output}.
proc ::cdac_env::command {bench folder netlist {output ""} {corner tt} {kit sky130A}} {
    variable root
    file delete -force $folder
    set settings [::cdac_env::prepare $folder $corner $netlist "" $kit]
    # env entries are set and restored one by one, since array unset ::env
    # stops later changes from reaching child processes
    set saved [dict create]
    foreach key [list PATH {*}[dict keys $settings]] {
        dict set saved $key [expr {[info exists ::env($key)] ? [list $::env($key)] : {}}]
    }
    try {
        dict for {key value} $settings {
            set ::env($key) $value
        }
        if {$output ne ""} {
            set bin [file join $folder bin]
            file mkdir $bin
            set fake [open [file join $bin ngspice] w]
            puts $fake "#!/bin/sh\ncat '$output'"
            close $fake
            file attributes [file join $bin ngspice] -permissions 0755
            set ::env(PATH) $bin:$::env(PATH)
        }
        set status [catch {exec tclsh [file join $root benches $bench.tcl] 2>@1} text]
    } finally {
        dict for {key value} $saved {
            if {[llength $value] == 0} {
                unset -nocomplain ::env($key)
            } else {
                set ::env($key) [lindex $value 0]
            }
        }
    }
    list $status $text
}
