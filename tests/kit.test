package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit draw mos tap guardring route row wire unitcap caparray} {
    source [file join $root lib $part.tcl]
}

# Every kit that has a table
set kits [lmap path [lsort [glob -directory [file join $root lib kits] *.tcl]] {file rootname [file tail $path]}]

# Drawing primitives, whose numbers must all come from the kit table. The
# layout check is left out, because it reads field positions and a
# tolerance of Magic's extraction format.
set primitives [lmap name {draw mos tap guardring route row wire unitcap caparray} {file join $root lib $name.tcl}]
set cell_scripts [concat [glob [file join $root cells *.tcl]] [glob [file join $root cells * *.tcl]]]
set cell_scripts [lmap path $cell_scripts {expr {[file tail $path] eq "cdac_plan.tcl" ? [continue] : $path}}]
set scripts [concat [glob [file join $root lib *.tcl]] $cell_scripts]
set scripts [lmap path $scripts {expr {[file tail $path] eq "kit.tcl" ? [continue] : $path}}]

proc code_lines {path} {
    set lines {}
    set number 0
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        incr number
        if {[regexp {^\s*#} $line]} continue
        lappend lines $number $line
    }
    close $handle
    return $lines
}

# Numeric literals other than halves, small counts, zero and one
proc numbers {text} {
    regsub -all {\$[A-Za-z_:]+|[A-Za-z_]+[0-9]+|/ 2\.0|\m[01]\.0\M|\d-\d|\d+(?:\.\d+)?e-\d+} $text {} text
    set found {}
    foreach {match value} [regexp -all -inline {(?:^|[^A-Za-z_.0-9])([0-9]*\.[0-9]+|[5-9]|[0-9]{2,})(?![0-9A-Za-z_])} $text] {
        lappend found $value
    }
    return $found
}

# Rule keys of the loaded kit, as role.key
proc rule_keys {} {
    set keys {}
    dict for {role values} [kit get rule] {
        dict for {key value} $values {
            lappend keys $role.$key
        }
    }
    return $keys
}

# Roles that only some kits have: the local interconnect and its cut, and
# threshold implants
proc own_roles {} {
    set roles [kit get stack.local]
    dict for {name device} [kit get device] {
        if {[dict exists $device implant] && [dict get $device implant] ne ""} {
            lappend roles [dict get $device implant]
        }
    }
    return [lsort -unique $roles]
}

# LOADING
test kit-1.0 {an unknown kit fails with its name and the known kits} -body {
    kit load nokit
} -returnCodes error -match glob -result "kit load: no table for kit 'nokit' (known: *sky130A*)"

test kit-1.1 {a value asked for before any kit is loaded fails} -setup {
    set ::kit::current ""
} -body {
    kit get rule.contact.size
} -returnCodes error -result "kit get rule.contact.size: no kit loaded"

test kit-1.2 {sky130A loads and gives a rule and its name} -body {
    kit load sky130A
    list [kit get rule.contact.size] [kit rulename rule.contact.size]
} -result {0.17 licon.1}

test kit-1.3 {a missing key names the kit and the key} -setup {
    kit load sky130A
} -body {
    kit get rule.contact.nothing
} -returnCodes error -result "kit sky130A: no value for 'rule.contact.nothing'"

test kit-1.4 {an unknown subcommand fails} -body {
    kit unload
} -returnCodes error -match glob -result "kit: unknown command 'unload'*"

test kit-1.5 {a table that defines nothing fails} -setup {
    set empty [file join $::kit::dir empty_for_test.tcl]
    close [open $empty w]
} -body {
    kit load empty_for_test
} -cleanup {
    file delete $empty
} -returnCodes error -result "kit load: table for kit 'empty_for_test' defines nothing"

test kit-1.6 {a rule line without a rule name fails} -setup {
    set table [file join $::kit::dir unnamed_for_test.tcl]
    set handle [open $table w]
    puts $handle "rule contact.size 0.17 {}"
    close $handle
} -body {
    kit load unnamed_for_test
} -cleanup {
    file delete $table
} -returnCodes error -result "kit table: rule contact.size has no rule name"

test kit-1.7 {a rule line with a word for its value fails} -setup {
    set table [file join $::kit::dir word_for_test.tcl]
    set handle [open $table w]
    puts $handle "rule contact.size wide licon.1"
    close $handle
} -body {
    kit load word_for_test
} -cleanup {
    file delete $table
} -returnCodes error -result "kit table: rule contact.size has no number: 'wide'"

# METAL STACK
test kit-1.8 {metals are counted from the first metal, with and without a local interconnect} -body {
    lmap name {sky130A ihp-sg13g2} {
        kit load $name
        list [kit metal 1] [kit via [kit metal 1]] [kit first_cut] [kit above [kit get device.mim.bottom]]
    }
} -result {{m1 via1 local_cut m4} {m1 via1 contact m6}}

test kit-1.9 {a metal past the top of the stack fails, and so does a cut above it} -setup {
    kit load sky130A
} -body {
    list [catch {kit metal 6} one] $one [catch {kit via m5} two] $two [catch {kit above m1 -1} three] $three
} -result {1 {kit sky130A: no metal 6 (the stack has 5)} 1 {kit sky130A: no cut above the top metal m5} 1 {kit sky130A: no metal 0 (the stack has 5)}}

# EVERY KEY THE PRIMITIVES ASK FOR, ON EVERY KIT
test kit-2.0 {each literal key used in lib/ and cells/ exists in every kit's table} -body {
    set missing {}
    foreach name $kits {
        kit load $name
        foreach path $scripts {
            foreach {number line} [code_lines $path] {
                foreach {match key} [regexp -all -inline {kit get ([A-Za-z0-9_.]+)} $line] {
                    # keys completed at run time, such as layer.$layer, are left out
                    if {[string index $key end] ne "." && ![kit has $key]} {
                        lappend missing "$name [file tail $path]:$number $key"
                    }
                }
            }
        }
    }
    set missing
} -result {}

test kit-2.1 {the drawing primitives hold no number of their own} -body {
    set found {}
    foreach path $primitives {
        foreach {number line} [code_lines $path] {
            foreach value [numbers $line] {
                lappend found "[file tail $path]:$number $value"
            }
        }
    }
    set found
} -result {}

test kit-2.2 {the number scan catches a rule value written into a primitive} -body {
    numbers {    set space [expr {$x + 0.14 + 7 + 1.0 + 1e-6}]}
} -result {0.14 7}

test kit-2.3 {cell scripts hold numbers only as named drawing choices and in device tables} -body {
    set found {}
    foreach path $cell_scripts {
        set table 0
        foreach {number line} [code_lines $path] {
            if {[regexp {^set \w*devices \{} $line]} {set table 1}
            if {$table} {
                if {[string trim $line] eq "\}"} {set table 0}
                continue
            }
            if {[regexp {^\s*set \w+ [-+0-9.]+\s*(;#.*)?$} $line]} continue
            foreach value [numbers $line] {
                lappend found "[file tail $path]:$number $value"
            }
        }
    }
    set found
} -result {}

# Rule keys of the loaded kit with every metal of the stack written as metal
# and every via as via. Each metal and each via must have the same keys.
proc rule_roles {} {
    set metals [kit get stack.metals]
    set vias [kit get stack.vias]
    set own [own_roles]
    set keys [dict create]
    foreach key [rule_keys] {
        lassign [split $key .] role item
        if {$role in $own} continue
        set role [expr {$role in $metals ? "metal" : $role in $vias ? "via" : $role}]
        dict lappend keys $role.$item [lindex [split $key .] 0]
    }
    set result {}
    dict for {key owners} $keys {
        set role [lindex [split $key .] 0]
        set level [expr {$role eq "metal" ? $metals : $role eq "via" ? $vias : [list $role]}]
        lappend result [list $key [expr {[lsort $owners] eq [lsort $level]}]]
    }
    return [lsort -index 0 $result]
}

test kit-2.4 {every rule has the kit's name for it, and every kit the same rule keys} -body {
    set result {}
    set common ""
    foreach name $kits {
        kit load $name
        foreach key [rule_keys] {
            if {[catch {kit rulename rule.$key}]} {
                lappend result "$name rule.$key has no name"
            }
        }
        set keys [rule_roles]
        foreach item $keys {
            if {![lindex $item 1]} {
                lappend result "$name: not every level has rule key [lindex $item 0]"
            }
        }
        set keys [lmap item $keys {lindex $item 0}]
        if {$common eq ""} {
            set common $keys
            set first $name
        }
        foreach key $keys {
            if {$key ni $common} {lappend result "$name has $key, $first has not"}
        }
        foreach key $common {
            if {$key ni $keys} {lappend result "$first has $key, $name has not"}
        }
    }
    set result
} -result {}

# NO LAYER NAMED IN A PRIMITIVE OR CELL SCRIPT
# Every layer that is drawn comes from a device's entry or the stack. Stack
# levels are named by role only through the kit, and no Magic type of any
# kit is written out, unless every kit has it as a role of the same name.
set levels {}
set types {}
set common {}
foreach name $kits {
    kit load $name
    lappend levels {*}[kit get stack.metals] {*}[kit get stack.vias] {*}[kit get stack.local]
    lappend types {*}[dict values [kit get layer]]
    set roles [dict keys [kit get layer]]
    set common [expr {$name eq [lindex $kits 0] ? $roles : [lmap role $common {expr {$role in $roles ? $role : [continue]}}]}]
}
set levels [lsort -unique $levels]
set types [lsort -unique [lmap type $types {expr {$type in $common ? [continue] : $type}}]]

proc layer_names {path line} {
    global levels types
    set found {}
    foreach pattern {
        {(?:draw::rect|wire::via|wire::stack)\s+([^\s$\[\{]\S*)}
        {wire::stack\s+\S+\s+([^\s$\[\{]\S*)}
        {(?:draw::pin|wire::label)\s+\S+\s+([^\s$\[\{]\S*)}
        {kit get (?:layer|pin)\.([A-Za-z0-9_]+)}
    } {
        foreach {match word} [regexp -all -inline $pattern $line] {
            lappend found $word
        }
    }
    foreach {match role} [regexp -all -inline {kit get rule\.([A-Za-z0-9_]+)\.} $line] {
        if {$role in $levels} {
            lappend found $role
        }
    }
    regsub -all {\$[A-Za-z_:]+} $line {} words
    foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $words] {
        if {$word in $types} {
            lappend found $word
        }
    }
    return [lmap word $found {string cat [file tail $path] " " $word}]
}

test kit-3.0 {no primitive or cell script names a layer} -body {
    set found {}
    foreach path $scripts {
        foreach {number line} [code_lines $path] {
            # a procedure's own argument list names no layer
            if {[regexp {^\s*proc } $line]} continue
            lappend found {*}[layer_names $path $line]
        }
    }
    set found
} -result {}

test kit-3.1 {the layer scan catches a layer written into a call, a key or a word} -body {
    lmap line {
        {draw::rect m3 0 0 1 1}
        {wire::stack $from m4 0 0 1 1}
        {draw::pin top m5 0 0 1 1 1}
        {set size [kit get rule.via4.size]}
        {set type [kit get layer.local]}
        {magic::paint metal4}
        {set via [kit via $m1]}
    } {
        layer_names x.tcl $line
    }
} -result {{{x.tcl m3}} {{x.tcl m4}} {{x.tcl m5}} {{x.tcl via4}} {{x.tcl local}} {{x.tcl metal4}} {}}

# DRAWING ON EVERY KIT
# The primitives draw with Magic stood in for, so that every key they ask
# for at run time is looked up, and every type they paint is one of the kit.
set own_magic [expr {![namespace exists ::magic]}]
if {$own_magic} {
    namespace eval ::magic {
        variable painted {}
        proc box {args} {}
        proc paint {type} {variable painted; lappend painted $type}
        proc label {args} {}
        proc port {args} {}
    }
}

proc draw_everything {} {
    set transistors [lmap {type device} [kit get device] {expr {[dict exists $device lmin] ? $type : [continue]}}]
    set table ""
    set index 0
    foreach type $transistors {
        set device [kit get device.$type]
        set source [expr {[dict get $device well] eq "" ? "vss" : "vdd"}]
        append table "X[incr index] $type $source a y 1.0 [dict get $device lmin] 2\n"
    }
    row::draw $table {a y vss vdd} {a y vdd vss}
    foreach kind {ptap ntap} {
        tap::strip $kind 0 0 2.0
        guardring::draw $kind {0 0 10 10}
    }
    unitcap::draw 0 0
    unitcap::draw 0 0 {tie 1}
    caparray::draw {{0 0} a {0 1} b {1 0} b {1 1} a} 2 2 {w 4.0 l 4.0}
    set metals [kit get stack.metals]
    wire::stack [lindex $metals 0] [lindex $metals end] 0 0 10 10
}

test kit-4.0 {every primitive draws on every kit, with the kit's own layers} -body {
    set result {}
    foreach name $kits {
        kit load $name
        set ::magic::painted {}
        if {[catch draw_everything message]} {
            lappend result "$name: $message"
            continue
        }
        set layers [dict values [kit get layer]]
        foreach type [lsort -unique $::magic::painted] {
            if {$type ni $layers} {
                lappend result "$name paints $type, which its table does not hold"
            }
        }
    }
    set result
} -result {}

test kit-4.1 {a kit without a key that a primitive asks for at run time fails the drawing} -setup {
    kit load ihp-sg13g2
    dict unset ::kit::table rule via5 size
} -body {
    list [catch draw_everything message] $message
} -cleanup {
    kit load sky130A
} -result {1 {kit ihp-sg13g2: no value for 'rule.via5.size'}}

if {$own_magic} {
    namespace delete ::magic
}

# TRANSISTOR LIMITS
test mos-1.0 {the shortest nfet_01v8_lvt is accepted} -setup {kit load sky130A} -body {
    dict get [mos::geometry nfet_lvt {w 0.42 l 0.15 fingers 1}] length
} -match glob -result *

test mos-1.1 {a gate one grid step shorter than the minimum fails} -setup {kit load sky130A} -body {
    mos::geometry pfet_lvt {w 1.0 l 0.345 fingers 1}
} -returnCodes error -result "mos: l = 0.345 is below the minimum 0.35 of pfet_lvt"

test mos-1.2 {a finger one grid step narrower than the minimum fails} -setup {kit load sky130A} -body {
    mos::geometry nfet {w 0.415 l 0.15 fingers 1}
} -returnCodes error -result "mos: w = 0.415 is below the minimum 0.42 of nfet"

test mos-1.3 {zero fingers fail} -setup {kit load sky130A} -body {
    mos::geometry nfet {w 1.0 l 0.15 fingers 0}
} -returnCodes error -result "mos: fingers must be a whole number of 1 or more, not '0'"

test mos-1.4 {a fractional finger count fails} -setup {kit load sky130A} -body {
    mos::geometry nfet {w 1.0 l 0.15 fingers 2.5}
} -returnCodes error -result "mos: fingers must be a whole number of 1 or more, not '2.5'"

test mos-1.5 {an unknown device type fails} -setup {kit load sky130A} -body {
    mos::geometry nfet_hv {w 1.0 l 0.15 fingers 1}
} -returnCodes error -result "kit sky130A: no value for 'device.nfet_hv'"

test mos-1.6 {diffusion length of a two-finger nfet from the rules} -setup {kit load sky130A} -body {
    # ends: 0.04 + 0.17 + 0.055 = 0.265 each; two gates of 0.15; one inner
    # source or drain of 0.17 + 2 x 0.055 = 0.28; 0.53 + 0.30 + 0.28 = 1.11
    format %.3f [dict get [mos::geometry nfet {w 1.0 l 0.15 fingers 2}] length]
} -result 1.110

# UNIT CAPACITOR LIMITS
test unitcap-1.0 {a plate one grid step under the MiM minimum width fails} -setup {kit load sky130A} -body {
    unitcap::draw 0 0 {w 0.995 l 4.0}
} -returnCodes error -result "unitcap: 0.995 x 4.0 um is below the minimum MiM width 1.0"

test unitcap-1.1 {a unit too large for the pitch fails} -setup {kit load sky130A} -body {
    unitcap::draw 0 0 {w 7.4 l 4.0}
} -returnCodes error -result "unitcap: a 7.4 x 4.0 um unit does not fit a 9.0 um pitch"

test unitcap-1.2 {the largest unit that leaves the space to unrelated bottom plate metal fits, one grid step more does not} -setup {kit load sky130A} -body {
    # 9.0 - 2 x 0.14 - 1.34 = 7.38 um across
    catch {unitcap::draw 0 0 {w 7.385 l 4.0}} past
    # without Magic the fitting unit gets as far as its first paint call
    catch {unitcap::draw 0 0 {w 7.38 l 4.0}} fits
    list [string match "*does not fit*" $past] [string match "*does not fit*" $fits]
} -result {1 0}

cleanupTests
