package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit.tcl]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set work [file join $root build tests lef]

# Runs tests/cases/lef_hide.tcl on a kit; returns a dict of case -> value,
# or {status STATUS} when Magic did not reach the script's last line
proc lef_cases {kit} {
    global root pdk work
    set status [catch {
        exec env KIT=$kit OUT=[file join $work $kit] magic -dnull -noconsole \
            -rcfile [file join $pdk $kit libs.tech magic $kit.magicrc] \
            [file join $root tests cases lef_hide.tcl] 2>@1
    } output]
    set cases [dict create]
    foreach line [split $output \n] {
        if {[regexp {^lef hide: (\S+) (.*)$} $line -> name value]} {
            dict set cases $name $value
        } elseif {$line eq "lef hide: done"} {
            dict set cases done 1
        }
    }
    if {$status != 0 || ![dict exists $cases done]} {
        return [list status $status]
    }
    return $cases
}

set cases [dict create]
foreach kit {sky130A ihp-sg13g2} {
    dict set cases $kit [lef_cases $kit]
}

# The Magic types of a kit's tech file: each name and alias of the types
# section mapped to its plane, and each contact to the planes of its
# residues. The first routing layer is the first "routing" line of the lef
# section. A file without any of the three fails.
proc tech_planes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set section ""
    set plane [dict create]
    set canonical [dict create]
    set residues [dict create]
    set first ""
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {$section eq "" && [llength $line] == 1} {
            set section $line
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        switch -- $section {
            types {
                lassign $line home names
                set names [split $names ,]
                foreach name $names {
                    dict set plane $name $home
                    dict set canonical $name [lindex $names 0]
                }
            }
            contact {
                if {[llength $line] >= 3} {
                    dict set residues [lindex $line 0] [lrange $line 1 end]
                }
            }
            lef {
                if {$first eq "" && [lindex $line 0] eq "routing"} {
                    set first [lindex $line 1]
                }
            }
        }
    }
    if {[dict size $plane] == 0 || [dict size $residues] == 0 || $first eq ""} {
        error "tech planes: $path lacks a types, contact or lef section"
    }
    # contacts are keyed by their first name, whatever alias the file used
    set planes [dict create]
    dict for {name home} $plane {
        dict set planes [dict get $canonical $name] [list $home]
    }
    dict for {name parts} $residues {
        set key [dict get $canonical $name]
        dict set planes $key [lsort -unique [lmap part $parts {dict get $plane $part}]]
    }
    return [list [dict get $plane $first] $planes $canonical]
}

# The kit's roles whose Magic type lies on the plane of the first routing layer
proc roles_on_first_plane {kit} {
    global pdk
    kit load $kit
    lassign [tech_planes [file join $pdk $kit libs.tech magic $kit.tech]] first planes canonical
    set roles {}
    dict for {role type} [kit get layer] {
        set key [dict get $canonical $type]
        if {$first in [dict get $planes $key]} {
            lappend roles $role
        }
    }
    return [lsort $roles]
}

# THE ROLE LIST AGAINST THE TECH FILE
test lef-1.0 {each kit lists exactly its roles whose type lies on the first routing plane} -body {
    lmap kit {sky130A ihp-sg13g2} {
        set roles [roles_on_first_plane $kit]
        expr {$roles eq [lsort [kit get lef.plane]] ? "$kit ok" : "$kit $roles"}
    }
} -result {{sky130A ok} {ihp-sg13g2 ok}}

test lef-1.1 {a contact whose residue lies on the plane counts, one whose residues do not does not} -setup {
    file mkdir $work
    set path [file join $work small.tech]
    set handle [open $path w]
    puts $handle "types\n  active ndiff\n  locali li,locali\n  metal1 m1\n  metal2 m2\n  active ndcontact,ndc\n  metal1 via1,v1\nend"
    puts $handle "contact\n  ndc ndiff li\n  via1 m1 m2\nend\nlef\n routing li li1\n routing m1 met1\nend"
    close $handle
} -body {
    lassign [tech_planes $path] first planes
    list $first [dict get $planes ndcontact] [dict get $planes via1] [dict get $planes li]
} -result {locali {active locali} {metal1 metal2} locali}

test lef-1.2 {a tech file without a lef section fails} -setup {
    file mkdir $work
    set path [file join $work nolef.tech]
    set handle [open $path w]
    puts $handle "types\n  locali li\nend\ncontact\n  mcon li m1\nend"
    close $handle
} -body {
    tech_planes $path
} -returnCodes error -match glob -result {tech planes: * lacks a types, contact or lef section}

# MAGIC CASES, on both kits
test lef-2.0 {Magic ran the cases to their end on both kits} -body {
    lmap kit {sky130A ihp-sg13g2} {dict exists $cases $kit done}
} -result {1 1}

test lef-2.1 {a cell on the third metal alone is written in full} -body {
    lmap kit {sky130A ihp-sg13g2} {dict get $cases $kit only_m3}
} -result {0 0}

test lef-2.2 {each listed role painted alone lets the LEF hide the cell} -body {
    lmap kit {sky130A ihp-sg13g2} {
        kit load $kit
        lmap role [kit get lef.plane] {dict get $cases $kit plane_$role}
    }
} -result {{1 1 1 1 1 1 1} {1 1 1 1 1 1 1}}

test lef-2.3 {paint outside the fixed box is found} -body {
    lmap kit {sky130A ihp-sg13g2} {dict get $cases $kit outside_box}
} -result {1 1}

test lef-2.4 {paint 10 mm from the origin is found} -body {
    lmap kit {sky130A ihp-sg13g2} {dict get $cases $kit far_out}
} -result {1 1}

test lef-2.5 {paint in a sub-cell only is found} -body {
    lmap kit {sky130A ihp-sg13g2} {dict get $cases $kit in_subcell}
} -result {1 1}

test lef-2.6 {a listed role that the kit does not know fails} -body {
    lmap kit {sky130A ihp-sg13g2} {dict get $cases $kit unknown_role}
} -result {{error: kit sky130A: no value for 'layer.no_such_role'} {error: kit ihp-sg13g2: no value for 'layer.no_such_role'}}

test lef-2.7 {draw::write gives a cell with an empty first plane a LEF without obstructions, its pin two rectangles} -body {
    lmap kit {sky130A ihp-sg13g2} {dict get $cases $kit written_full}
} -result {{0 2} {0 2}}

test lef-2.8 {draw::write hides a cell with paint on the first plane, with an obstruction} -body {
    lmap kit {sky130A ihp-sg13g2} {lindex [dict get $cases $kit written_hidden] 0}
} -result {1 1}

file delete -force $work
cleanupTests
