lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] weights]
package require weights

namespace eval ::cdac {
    variable rows 32
    variable cols 32
    variable slice 64
    variable unit 4.0             ;# side of a MiM unit in um
    # cdac_switch and cdac_driver, stacked in columns, by kit
    variable cell_heights {sky130A 20.21 ihp-sg13g2 19.14}
}

# Height of cdac_switch and cdac_driver on the loaded kit
proc ::cdac::cell_height {} {
    variable cell_heights
    set kit [kit name]
    if {![dict exists $cell_heights $kit]} {
        error "cdac: no cell height for kit '$kit'"
    }
    return [dict get $cell_heights $kit]
}

# {name count} for groups b1 to b12 and the termination unit bt
proc ::cdac::groups {} {
    set design [weights::design]
    set groups {}
    set k 0
    foreach count [dict get $design p] {
        lappend groups [list b[incr k] $count]
    }
    lappend groups [list bt [dict get $design termination]]
    return $groups
}

# cell {row col} -> bottom-plate net
proc ::cdac::nets {} {
    variable rows
    variable cols
    variable slice
    return [caparray::slices [caparray::place [groups] $rows $cols] $slice]
}

# {k slices} for groups 1 to 12, the slice nets of group bk in order
proc ::cdac::group_slices {} {
    set slices [lsort -dictionary -unique [dict values [nets]]]
    set groups {}
    foreach group [groups] {
        set name [lindex $group 0]
        if {$name eq "bt"} continue
        set mine [lsearch -all -inline -regexp $slices "^${name}(_\[0-9\]+)?\$"]
        if {[llength $mine] == 0} {
            error "cdac: group $name has no slice net"
        }
        lappend groups [list [string range $name 1 end] $mine]
    }
    return $groups
}

# What the layout check holds cdac_array to
proc layout_plan {} {
    dict create nets [cdac::nets] groups [concat {*}[cdac::groups]]
}
