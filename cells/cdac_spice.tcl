# Types out cells/<kit>/cdac.spice from the plan, or the file given. The
# sub-cells' port orders are read from the kit's committed netlists. make
# netlists writes build/<kit>/cdac.spice, which sign-off compares with the
# committed one.
# Run from anywhere: tclsh cells/cdac_spice.tcl KIT ?OUTPUT?

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh cells/cdac_spice.tcl KIT ?OUTPUT?"
    exit 1
}
set kit_name [lindex $argv 0]
set here [file join $root cells $kit_name]
if {![file isfile [file join $here cdac_switch.spice]]} {
    puts stderr "cdac_spice: no cells of kit $kit_name under cells/"
    exit 1
}
source [file join $root lib caparray.tcl]
source [file join $root cells cdac_plan.tcl]

# The port list of subcircuit name in file
proc ports {name} {
    global here
    set path [file join $here $name.spice]
    set in [open $path]
    set text [read $in]
    close $in
    # continuation lines joined
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "cdac_spice: no .subckt $name in $path"
}

# An instance line, each port of cell named through map
proc instance {name cell map} {
    set nets {}
    foreach port [ports $cell] {
        if {![dict exists $map $port]} {
            error "cdac_spice: port $port of $cell is not wired"
        }
        lappend nets [dict get $map $port]
    }
    return "$name [join $nets] $cell"
}

set groups [cdac::group_slices]
set numbers [lmap group $groups {lindex $group 0}]
set ports [concat top vrefp vrefn vcm [lmap k $numbers {string cat en $k}] [lmap k $numbers {string cat sel $k}] vdd vss]

set path [expr {$argc > 1 ? [lindex $argv 1] : [file join $here cdac.spice]}]
set out [open $path w]
puts $out "* CDAC with one switch a slice and one driver a group, generated for $kit_name by cells/cdac_spice.tcl from cells/cdac_plan.tcl and weights/sets/g10m12.tcl"
puts $out ""
puts $out ".subckt cdac [join $ports]"
puts $out ""
puts $out "* array, termination unit on vcm"
set map [dict create top top vss vss]
foreach net [lsort -dictionary -unique [dict values [cdac::nets]]] {
    dict set map $net [expr {$net eq "bt" ? "vcm" : $net}]
}
puts $out [instance Xarray cdac_array $map]
foreach group $groups {
    lassign $group k mine
    puts $out ""
    puts $out "* group $k, [llength $mine] slices"
    set map [dict create en en$k sel sel$k vdd vdd vss vss]
    foreach port [ports cdac_driver] {
        if {![dict exists $map $port]} {
            dict set map $port $port$k
        }
    }
    puts $out [instance Xd$k cdac_driver $map]
    foreach net $mine {
        dict set map out $net
        foreach port {vrefp vrefn vcm} {
            dict set map $port $port
        }
        puts $out [instance Xs_$net cdac_switch $map]
    }
}
puts $out ".ends cdac"
close $out
