package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit.tcl]

# The cell and netlist lists that the Makefile takes for a kit
proc make_lists {kit} {
    global root
    set output [exec make -s -C $root --eval {print-lists: ; @echo $(CELLS) / $(NETLISTS)} print-lists KIT=$kit]
    set parts [split $output /]
    return [list [lsort [string trim [lindex $parts 0]]] [lsort [string trim [lindex $parts 1]]]]
}

# CELLS BY KIT
test make-1.0 {each kit builds the drawn cells that have a schematic in its folder, without the netlist writers} -body {
    set scripts [lmap path [glob -directory [file join $root cells] *.tcl] {file rootname [file tail $path]}]
    set drawn [lmap name $scripts {expr {$name eq "cdac_plan" || [string match *_spice $name] ? [continue] : $name}}]
    set netlists [lsort [lmap name $scripts {expr {[string match *_spice $name] ? [string range $name 0 end-6] : [continue]}}]]
    set result {}
    foreach folder [lsort [glob -type d -directory [file join $root cells] *]] {
        set kit [file tail $folder]
        set schematics [lmap path [glob -directory $folder *.spice] {file rootname [file tail $path]}]
        set cells [lsort [lmap name $schematics {expr {$name in $drawn ? $name : [continue]}}]]
        if {[make_lists $kit] ne [list $cells $netlists]} {
            lappend result "$kit: [make_lists $kit], folders give $cells / $netlists"
        }
    }
    set result
} -result {}

test make-1.1 {sky130A builds its five cells and two netlists} -body {
    make_lists sky130A
} -result {{cdac cdac_array cdac_driver cdac_switch cdac_unit} {cdac cdac_array}}

test make-1.2 {ihp-sg13g2 builds the same five cells and two netlists} -body {
    make_lists ihp-sg13g2
} -result {{cdac cdac_array cdac_driver cdac_switch cdac_unit} {cdac cdac_array}}

test make-1.2.1 {a kit folder without schematics builds nothing, netlists included} -body {
    make_lists nokit
} -result {{} {}}

test make-1.3 {a kit with no cell schematics fails its layouts and says so} -body {
    set status [catch {exec make -s -C $root layouts KIT=nokit 2>@1} output]
    list $status [lindex [split [string trim $output] \n] 0]
} -result {1 {make: no cell schematics of kit nokit under cells/nokit}}

# DRAWN SIZE ON EVERY KIT
# The IHP rc file sets Magic's units to microns, under which every box would
# come out 1/grid times too large.
test make-2.0 {the unit cell is drawn one pitch square on every kit} -body {
    set result {}
    foreach kit {sky130A ihp-sg13g2} {
        set out [file join $root build tests make $kit]
        file mkdir $out
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        exec env KIT=$kit CELL=cdac_unit OUT=$out magic -dnull -noconsole \
            -rcfile [file join $pdk $kit libs.tech magic $kit.magicrc] [file join $root scripts magic_cell.tcl] 2>@1
        set handle [open [file join $out cdac_unit.mag]]
        regexp {FIXED_BBOX ([^\n]*)} [read $handle] -> box
        close $handle
        kit load $kit
        set side [expr {round([kit get style.unitcap.pitch] / [kit get grid])}]
        lappend result [expr {[string trim $box] eq "0 0 $side $side"}]
    }
    set result
} -cleanup {
    file delete -force [file join $root build tests make]
} -result {1 1}

# A top cell reads its sub-cells back through wire::cell before it opens
# itself, so the reading must not depend on the units the rc file left.
test make-2.1 {wire::cell reads a built unit cell one pitch square on every kit} -body {
    set result {}
    foreach kit {sky130A ihp-sg13g2} {
        set out [file join $root build tests make $kit]
        file mkdir $out
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set rc [file join $pdk $kit libs.tech magic $kit.magicrc]
        exec env KIT=$kit CELL=cdac_unit OUT=$out magic -dnull -noconsole -rcfile $rc [file join $root scripts magic_cell.tcl] 2>@1
        set script [file join $out read_unit.tcl]
        set handle [open $script w]
        puts $handle [list source [file join $root lib laccell.tcl]]
        puts $handle [list kit load $kit]
        puts $handle [list cd $out]
        puts $handle {puts "bbox [dict get [wire::cell cdac_unit] bbox]"}
        puts $handle exit
        close $handle
        set output [exec magic -dnull -noconsole -rcfile $rc $script 2>@1]
        regexp -line {^bbox (.*)$} $output -> box
        kit load $kit
        set pitch [kit get style.unitcap.pitch]
        lappend result [expr {[llength $box] == 4 && [lindex $box 0] == 0 && [lindex $box 1] == 0
            && abs([lindex $box 2] - $pitch) < 1e-9 && abs([lindex $box 3] - $pitch) < 1e-9}]
    }
    set result
} -cleanup {
    file delete -force [file join $root build tests make]
} -result {1 1}

# SIGN-OFF OF EVERY CONFIGURATION
# A stand-in signoff on PATH prints its configuration and fails on names
# holding "bad"; -o kits keeps Magic out of it.
proc make_signoff {configs} {
    global root
    set bin [file join $root build tests make_signoff]
    file mkdir $bin
    set stub [file join $bin signoff]
    set handle [open $stub w]
    puts $handle "#!/bin/sh\nsleep 0.\$((\$\$ % 3))\necho \"stand-in \$1 \$2\"\ncase \"\$2\" in *bad*) exit 1;; esac\nexit 0"
    close $handle
    file attributes $stub -permissions 0755
    set status [catch {exec env PATH=$bin:$::env(PATH) make -s -C $root -o kits signoff CONFIGS=$configs 2>@1} output]
    foreach config $configs {
        file delete [file join $root build [file rootname [file tail $config]].signoff.out]
    }
    list $status [lmap line [split [string trim $output] \n] {expr {[string match stand-in* $line] ? $line : [continue]}}]
}

test make-3.0 {make signoff runs every configuration and passes when each passes} -body {
    make_signoff "signoff/one.toml signoff/two.toml"
} -cleanup {
    file delete -force [file join $root build tests make_signoff]
} -result {0 {{stand-in run signoff/one.toml} {stand-in run signoff/two.toml}}}

test make-3.1 {make signoff fails when the first configuration fails, and runs the second} -body {
    make_signoff "signoff/bad.toml signoff/two.toml"
} -cleanup {
    file delete -force [file join $root build tests make_signoff]
} -result {1 {{stand-in run signoff/bad.toml} {stand-in run signoff/two.toml}}}

test make-3.2 {make signoff fails when the last configuration fails} -body {
    make_signoff "signoff/one.toml signoff/bad.toml"
} -cleanup {
    file delete -force [file join $root build tests make_signoff]
} -result {1 {{stand-in run signoff/one.toml} {stand-in run signoff/bad.toml}}}

cleanupTests
