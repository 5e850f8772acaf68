namespace eval ::kit {
    variable table [dict create]
    variable names [dict create]
    variable current ""
    variable dir [file join [file dirname [file normalize [info script]]] kits]
}

proc ::kit::load {name} {
    variable table
    variable names
    variable current
    variable dir
    set path [file join $dir $name.tcl]
    if {![file exists $path]} {
        set known [lmap f [lsort [glob -nocomplain -directory $dir *.tcl]] {file rootname [file tail $f]}]
        error "kit load: no table for kit '$name' (known: [join $known {, }])"
    }
    set table [dict create]
    set names [dict create]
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
    # A rule value under its role, with the kit's own name for the rule
    proc rule {key value name} {
        if {![string is double -strict $value]} {
            error "kit table: rule $key has no number: '$value'"
        }
        if {$name eq ""} {
            error "kit table: rule $key has no rule name"
        }
        set_value rule.$key $value
        dict set ::kit::names rule.$key $name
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

# The kit's own name of a rule, such as licon.1 for rule.contact.size
proc ::kit::rulename {key} {
    variable names
    get $key
    if {![dict exists $names $key]} {
        error "kit [name]: '$key' is not a rule"
    }
    return [dict get $names $key]
}

# METAL STACK
# Metals are counted from the first metal, which every contact stack
# reaches. Levels are named by role (m1, m2, ...) and their cuts by the
# metal below them.

proc ::kit::metal {number} {
    set metals [get stack.metals]
    if {![string is integer -strict $number] || $number < 1 || $number > [llength $metals]} {
        error "kit [name]: no metal $number (the stack has [llength $metals])"
    }
    return [lindex $metals [expr {$number - 1}]]
}

# The number of a metal role, 1 for the first metal
proc ::kit::level {metal} {
    set index [lsearch -exact [get stack.metals] $metal]
    if {$index < 0} {
        error "kit [name]: '$metal' is no metal of the stack ([join [get stack.metals] {, }])"
    }
    return [expr {$index + 1}]
}

# The metal steps levels above metal, or below it for a negative count
proc ::kit::above {metal {steps 1}} {
    return [metal [expr {[level $metal] + $steps}]]
}

# The cut from metal to the metal above it
proc ::kit::via {metal} {
    set vias [get stack.vias]
    set index [expr {[level $metal] - 1}]
    if {$index >= [llength $vias]} {
        error "kit [name]: no cut above the top metal $metal"
    }
    return [lindex $vias $index]
}

# The cut that lands on the first metal: the local interconnect's cut where
# the kit has one, the contact otherwise
proc ::kit::first_cut {} {
    set local [get stack.local]
    return [expr {[llength $local] ? [lindex $local 1] : "contact"}]
}

proc kit {command args} {
    switch -- $command {
        load - get - has - name - rulename - metal - level - above - via - first_cut {
            return [::kit::$command {*}$args]
        }
        default {
            error "kit: unknown command '$command' (load, get, has, name, rulename, metal, level, above, via, first_cut)"
        }
    }
}
