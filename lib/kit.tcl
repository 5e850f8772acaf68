namespace eval ::kit {
    variable table [dict create]
    variable current ""
    variable dir [file join [file dirname [file normalize [info script]]] kits]
}

proc ::kit::load {name} {
    variable table
    variable current
    variable dir
    set path [file join $dir $name.tcl]
    if {![file exists $path]} {
        set known [lmap f [lsort [glob -nocomplain -directory $dir *.tcl]] {file rootname [file tail $f]}]
        error "kit load: no table for kit '$name' (known: [join $known {, }])"
    }
    set table [dict create]
    namespace eval ::kit::define [list source $path]
    if {[dict size $table] == 0} {
        error "kit load: table for kit '$name' defines nothing"
    }
    set current $name
    return $name
}

# Set files call these while being sourced
namespace eval ::kit::define {
    proc set_value {key value} {
        dict set ::kit::table {*}[split $key .] $value
    }
    proc values {prefix pairs} {
        foreach {key value} $pairs {
            set_value $prefix.$key $value
        }
    }
}

proc ::kit::get {key} {
    variable table
    variable current
    if {$current eq ""} {
        error "kit get $key: no kit loaded"
    }
    set path [split $key .]
    if {![dict exists $table {*}$path]} {
        error "kit $current: no value for '$key'"
    }
    return [dict get $table {*}$path]
}

proc ::kit::has {key} {
    variable table
    return [dict exists $table {*}[split $key .]]
}

proc ::kit::name {} {
    variable current
    return $current
}

proc kit {command args} {
    switch -- $command {
        load - get - has - name {
            return [::kit::$command {*}$args]
        }
        default {
            error "kit: unknown command '$command' (load, get, has, name)"
        }
    }
}
