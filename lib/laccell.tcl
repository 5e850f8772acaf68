set laccell_lib [file dirname [file normalize [info script]]]
foreach part {kit draw mos tap route row wire unitcap guardring caparray check} {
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

# Magic keeps going on its built-in technology when the rc file could not
# load the kit's, and then paints nothing that a kit layer names.
proc laccell_tech {kit} {
    set loaded [magic::tech name]
    if {$loaded ne $kit} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(PDK_ROOT not set)"}]
        error "technology $kit is not loaded (Magic has '$loaded'; PDK_ROOT $root)"
    }
}

# Every view of the cell is in dir and not empty
proc laccell_written {dir cell extensions} {
    foreach extension $extensions {
        set path [file join $dir $cell.$extension]
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path was not written"
        }
    }
}
