set laccell_lib [file dirname [file normalize [info script]]]
foreach part {kit draw mos tap route unitcap guardring caparray check} {
    source [file join $laccell_lib $part.tcl]
}

# Drivers take their arguments from the environment
proc laccell_env {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}
