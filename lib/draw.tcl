namespace eval ::draw {}

# Magic internal units, which the kit grid equals
proc ::draw::internal {value} {
    return [expr {round($value / [kit get grid])}]
}

proc ::draw::snap {value} {
    set grid [kit get grid]
    return [expr {round($value / $grid) * $grid}]
}

proc ::draw::box {x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "draw: empty box $x0 $y0 $x1 $y1"
    }
    magic::box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
}

proc ::draw::rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic::paint [kit get layer.$layer]
    return [list $x0 $y0 $x1 $y1]
}

# Options of a call merged over the primitive's defaults. Only keys that
# have a default are taken.
proc ::draw::options {who defaults options} {
    if {[catch {dict size $options}]} {
        error "$who: options come in pairs of key and value, not '$options'"
    }
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            error "$who: unknown option '$key' ([join [dict keys $defaults] {, }])"
        }
    }
    return [dict merge $defaults $options]
}

# A port label on routing metal, numbered in the order given
proc ::draw::pin {name layer x0 y0 x1 y1 index} {
    box $x0 $y0 $x1 $y1
    magic::label $name FreeSans [kit get style.label.size] 0 0 0 c [kit get pin.$layer]
    magic::port make $index
}

# Box values are read in internal units. The IHP rc file sets Magic's units
# to microns, which would otherwise scale every box by the grid.
proc ::draw::cell {name} {
    magic::load $name
    magic::select top cell
    magic::erase *
    magic::snap internal
    magic::units internal
}

# The bounding box, when given, is kept as the cell's abutment box. Magic
# names a cell after the path it is saved to, so the files are written from
# inside the folder.
proc ::draw::write {name dir {bbox {}}} {
    file mkdir $dir
    if {[llength $bbox] == 4} {
        magic::property FIXED_BBOX [lmap v $bbox {internal $v}]
    }
    magic::select top cell
    magic::select area
    set found [magic::what -list]
    magic::select top cell
    if {[llength [lindex $found 0]] == 0 && [llength [lindex $found 2]] == 0} {
        error "draw: cell $name holds nothing"
    }
    set hide [lef_hide]
    set here [pwd]
    cd $dir
    try {
        magic::save $name
        magic::gds write $name
        if {$hide} {
            magic::lef write $name -hide
        } else {
            magic::lef write $name
        }
    } finally {
        cd $here
    }
}

# Whether the LEF may hide the cell's detail. Magic 8.3.629's "lef write
# -hide" sets only the x sides of each routing layer's obstruction bound
# before it searches the layer's plane. While the first routing plane is
# empty, the y sides are whatever memory held, and painting from them can
# crash Magic, so such a cell is written in full.
proc ::draw::lef_hide {} {
    # the box of the top cell holds all its paint, a fixed box or not
    magic::select top cell
    magic::expand
    set types [join [lmap role [kit get lef.plane] {kit get layer.$role}] ,]
    magic::select clear
    magic::select area $types
    set found [lindex [magic::what -list] 0]
    magic::select top cell
    return [expr {[llength $found] > 0}]
}
