# Shared by the cdac command benches: the signoff environment, ngspice runs,
# SPICE parameter expressions and the capacitance sums of a netlist.

namespace eval ::cdacbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ports [concat top vrefp vrefn vcm \
        [lmap k {1 2 3 4 5 6 7 8 9 10 11 12} {string cat en $k}] \
        [lmap k {1 2 3 4 5 6 7 8 9 10 11 12} {string cat sel $k}] vdd vss]
    variable kits [dict create]
}

proc ::cdacbench::fail {message} {
    return -code error -errorcode {CDACBENCH} $message
}

# SIGNOFF ENVIRONMENT

proc ::cdacbench::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        fail "$key is not set"
    }
    return $::env($key)
}

proc ::cdacbench::vdd {} {
    set vdd [setting vdd]
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < 10)} {
        fail "SIGNOFF_VDD is not a supply voltage: '$vdd'"
    }
    return $vdd
}

proc ::cdacbench::input {name} {
    set path [setting $name]
    if {![file isfile $path] || ![file readable $path]} {
        fail "SIGNOFF_[string toupper $name] names no readable file: $path"
    }
    return $path
}

# NGSPICE

# Starts ngspice on the deck, which lies in the current folder, with its log
# beside it, and returns the pipe whose close waits for it. The pipe is
# ngspice's input, which a batch run does not read, since its output goes to
# the log.
proc ::cdacbench::start {deck} {
    set log [file rootname $deck].log
    open |[list ngspice -b [file tail $deck] >& $log] w
}

# Waits for the run started on the pipe and returns its log. Any exit code,
# error line or abort fails the run, because a voided analysis leaves partial
# output.
proc ::cdacbench::finish {deck pipe} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {close $pipe} message options]
    if {![file isfile $log]} {
        fail "ngspice in $folder left no log: $message"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set errors [regexp -all -inline -line \
        {^.*(?:\m(?:Error|ERROR|Fatal|FATAL)\M|error:|aborted|Timestep too small|Unable to open|no such vector|is not a valid).*$} $text]
    if {[llength $errors] > 0} {
        fail "ngspice in $folder: [lindex $errors 0]"
    }
    if {$status} {
        fail "ngspice in $folder failed: [lindex [split [string trim $message] \n] end]"
    }
    return $text
}

# Writes the deck and runs it in the signoff folder, with the caller's cwd kept.
proc ::cdacbench::simulate {folder name text} {
    lindex [simulate_all $folder [list $name $text]] 0
}

# Writes each deck of the name-text pairs into the folder, runs them all at
# once and returns their logs in the same order, once every run has ended.
# The first run that fails fails the call, after the others have ended.
proc ::cdacbench::simulate_all {folder decks} {
    file mkdir $folder
    set paths {}
    foreach {name text} $decks {
        set deck [file join [file normalize $folder] $name.sp]
        set file [open $deck w]
        puts -nonewline $file $text
        close $file
        lappend paths $deck
    }
    set here [pwd]
    cd [file normalize $folder]
    set pipes {}
    set started [catch {
        foreach deck $paths {
            lappend pipes [start $deck]
        }
    } message]
    cd $here
    if {$started} {
        foreach pipe $pipes {
            catch {close $pipe}
        }
        fail "ngspice did not start in $folder: $message"
    }
    set texts {}
    set failure ""
    foreach deck $paths pipe $pipes {
        if {[catch {finish $deck $pipe} text]} {
            if {$failure eq ""} {
                set failure $text
            }
        } else {
            lappend texts $text
        }
    }
    if {$failure ne ""} {
        fail $failure
    }
    return $texts
}

# Values printed as 'name = number', each name printed exactly once and finite.
proc ::cdacbench::printed {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        foreach name $names {
            if {![string match -nocase "$name *" $line] && ![string match -nocase "$name=*" $line]} {
                continue
            }
            if {![regexp -nocase "^$name\\s*=\\s*(\\S+)\$" $line -> value]} {
                fail "garbled line for $name: '$line'"
            }
            if {[dict exists $values $name]} {
                fail "$name printed twice"
            }
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                fail "$name is not a finite number: '$value'"
            }
            dict set values $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$name missing from the ngspice output"
        }
    }
    return $values
}

# SPICE FILES

# Logical lines of a SPICE file in lower case, continuations joined and
# comments dropped.
proc ::cdacbench::lines {path} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set result {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(\s\$\s|;).*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        # paths keep their case
        if {[regexp -nocase {^(\.(?:include|inc|lib))(\s+["']?[^"'\s]+["']?)(.*)$} $line -> directive path rest]} {
            set line [string tolower $directive]$path[string tolower $rest]
        } else {
            set line [string tolower $line]
        }
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc ::cdacbench::included {line from} {
    if {![regexp {^\.(?:include|inc|lib)\s+["']?([^"'\s]+)["']?(?:\s+(\S+))?} $line -> path section]} {
        fail "unreadable include: $line"
    }
    if {[file pathtype $path] ne "absolute"} {
        set path [file join [file dirname $from] $path]
    }
    list [file normalize $path] $section
}

# Lines of one .lib section of a library file.
proc ::cdacbench::section {path name} {
    set inside 0
    set found 0
    set result {}
    foreach line [lines $path] {
        if {[regexp {^\.lib\s+(\S+)$} $line -> section]} {
            set inside [expr {$section eq $name}]
            incr found $inside
            continue
        }
        if {[string match .endl* $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend result $line
        }
    }
    if {!$found} {
        fail "no section $name in $path"
    }
    return $result
}

# Every line of a file with its includes and .lib sections read in, as pairs
# of {file line}.
proc ::cdacbench::expand {path {section ""} {depth 0}} {
    if {$depth > 20} {
        fail "includes nested too deep at $path"
    }
    set result {}
    set body [expr {$section eq "" ? [lines $path] : [section $path $section]}]
    foreach line $body {
        if {[regexp {^\.(include|inc)\s} $line] || [regexp {^\.lib\s+\S+\s+\S+} $line]} {
            lassign [included $line $path] other part
            lappend result {*}[expand $other $part [expr {$depth + 1}]]
        } else {
            lappend result [list $path $line]
        }
    }
    return $result
}

# PARAMETER EXPRESSIONS

proc ::cdacbench::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} \
            $text -> value suffix]} {
        fail "not a number: '$text'"
    }
    set value [expr {double($value)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# name = value pairs of a .param line or an instance's tail. A value runs to
# the next name = at brace depth 0, so {a} + b*c stays whole.
proc ::cdacbench::assignments {text} {
    set pairs {}
    set text [string trim $text]
    while {$text ne ""} {
        if {![regexp {^([a-z_][a-z0-9_.]*)\s*=\s*(.*)$} $text -> name rest]} {
            fail "unreadable parameter text: '$text'"
        }
        set depth 0
        set quote 0
        set end [string length $rest]
        for {set i 0} {$i < [string length $rest]} {incr i} {
            set char [string index $rest $i]
            switch -- $char {
                "\{" - "(" { incr depth }
                "\}" - ")" { incr depth -1 }
                "'" { set quote [expr {!$quote}] }
            }
            if {$depth == 0 && !$quote && [string is space $char]
                    && [regexp {^\s+[a-z_][a-z0-9_.]*\s*=[^=]} [string range $rest $i end]]
                    && ![regexp {[-+*/(,=<>!?:]\s*$} [string range $rest 0 $i]]} {
                set end $i
                break
            }
        }
        lappend pairs $name [string trim [string range $rest 0 [expr {$end - 1}]]]
        set text [string trim [string range $rest $end end]]
    }
    return $pairs
}

# The nominal value of the statistical functions, so a formula gives the
# mean of a mismatch sample.
namespace eval ::cdacbench::tcl::mathfunc {
    proc agauss {nominal args} { return $nominal }
    proc gauss {nominal args} { return $nominal }
    proc aunif {nominal args} { return $nominal }
    proc unif {nominal args} { return $nominal }
    proc ln {x} { return [expr {log($x)}] }
}

# Value of an expression. scopes is a list of dicts of name to text,
# innermost first, and a name is looked up from the scope that holds it on.
proc ::cdacbench::evaluate {text scopes {trail {}}} {
    set text [string map {\{ " " \} " " ' " "} $text]
    set text [string map {^ **} $text]
    set out ""
    while {[string length [set text [string trimleft $text]]] > 0} {
        if {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(?:meg|mil|[tgkmunpfa])?[a-z]*)(.*)$} $text -> word text]} {
            append out " [number $word]"
        } elseif {[regexp {^([a-z_][a-z0-9_.]*)\s*\((.*)$} $text -> word text]} {
            append out " $word\("
        } elseif {[regexp {^([a-z_][a-z0-9_.]*)(.*)$} $text -> word text]} {
            append out " [lookup $word $scopes $trail]"
        } elseif {[regexp {^(\*\*|==|!=|<=|>=|&&|\|\||[-+*/(),<>?:!%])(.*)$} $text -> word text]} {
            append out " $word"
        } else {
            fail "unreadable expression at '$text'"
        }
    }
    if {[catch {namespace eval ::cdacbench [list expr "double($out)"]} value]} {
        fail "cannot evaluate '$out': $value"
    }
    return $value
}

proc ::cdacbench::lookup {name scopes trail} {
    if {$name in $trail} {
        fail "parameter $name refers to itself"
    }
    for {set i 0} {$i < [llength $scopes]} {incr i} {
        set scope [lindex $scopes $i]
        if {[dict exists $scope $name]} {
            return [evaluate [dict get $scope $name] [lrange $scopes $i end] [linsert $trail end $name]]
        }
    }
    fail "parameter $name is not defined"
}

# KIT TABLES

# The MiM subcircuit and the other device models of a kit, from its table in
# lib/kits. The table is read in an interpreter of its own, so that the kit
# a caller has loaded stays loaded.
proc ::cdacbench::kit_table {name} {
    variable root
    variable kits
    if {[dict exists $kits $name]} {
        return [dict get $kits $name]
    }
    set child [interp create]
    try {
        $child eval [list source [file join $root lib kit.tcl]]
        if {[catch {$child eval [list kit load $name]} message]} {
            fail $message
        }
        if {[catch {$child eval {kit get device}} devices]} {
            fail "kit $name lists no devices: $devices"
        }
    } finally {
        interp delete $child
    }
    if {![dict exists $devices mim model]} {
        fail "kit $name has no MiM model (device.mim)"
    }
    set models {}
    dict for {device values} $devices {
        if {$device ne "mim" && [dict exists $values model]} {
            lappend models [string tolower [dict get $values model]]
        }
    }
    set table [dict create mim [string tolower [dict get $devices mim model]] devices $models]
    dict set kits $name $table
    return $table
}

proc ::cdacbench::kit_names {} {
    variable root
    lsort [lmap path [glob -nocomplain -directory [file join $root lib kits] *.tcl] {file rootname [file tail $path]}]
}

# The kit that signoff names in PDK for a command bench, empty without one.
proc ::cdacbench::given_kit {} {
    expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}
}

# CONDITIONAL BLOCKS

# Steps the stack of .if blocks over one line, and returns 1 for a line of
# .if, .elseif, .else or .endif. A condition is evaluated by the command
# prefix test only where its branch can still be taken.
proc ::cdacbench::conditional {line stack_name test where} {
    upvar 1 $stack_name stack
    if {![regexp {^\.(if|elseif|else|endif)\M\s*(.*)$} $line -> word condition]} {
        return 0
    }
    set condition [string trim $condition]
    if {$word in {else endif} && $condition ne ""} {
        fail "$where: unreadable .$word: '$line'"
    }
    if {$word ne "if" && [llength $stack] == 0} {
        fail "$where: .$word without .if"
    }
    switch -- $word {
        if {
            set outer [active $stack]
            set taken [expr {$outer && [truth $condition $test $where]}]
            lappend stack [dict create outer $outer taken $taken done $taken else 0 where $where]
        }
        elseif {
            set frame [lindex $stack end]
            if {[dict get $frame else]} {
                fail "$where: .elseif after .else"
            }
            set taken [expr {[dict get $frame outer] && ![dict get $frame done] && [truth $condition $test $where]}]
            dict set frame taken $taken
            dict set frame done [expr {[dict get $frame done] || $taken}]
            lset stack end $frame
        }
        else {
            set frame [lindex $stack end]
            if {[dict get $frame else]} {
                fail "$where: a second .else in one .if block"
            }
            dict set frame taken [expr {[dict get $frame outer] && ![dict get $frame done]}]
            dict set frame done 1
            dict set frame else 1
            lset stack end $frame
        }
        endif {
            set stack [lrange $stack 0 end-1]
        }
    }
    return 1
}

proc ::cdacbench::active {stack} {
    expr {[llength $stack] == 0 || [dict get [lindex $stack end] taken]}
}

proc ::cdacbench::truth {condition test where} {
    if {$condition eq ""} {
        fail "$where: .if or .elseif without a condition"
    }
    if {[catch {{*}$test $condition} value]} {
        fail "$where: unreadable condition '$condition': $value"
    }
    expr {$value != 0}
}

proc ::cdacbench::evaluate_with {scopes text} {
    evaluate $text $scopes
}

# KIT MIM FORMULA

# The MiM unit of the kit in the models that the header loads: the
# subcircuit's ports, defaults and body, the global parameters and C models,
# and the temperature of the run. Without a kit given, the kit is the one
# whose MiM the models define. Conditional blocks at the top level are taken
# by their conditions here; those in a subcircuit are checked for balance
# here and taken for each instance by mim_value.
proc ::cdacbench::mim_formula {header {kit ""}} {
    set candidates [dict create]
    foreach name [expr {$kit eq "" ? [kit_names] : [list $kit]}] {
        dict set candidates [dict get [kit_table $name] mim] $name
    }
    set globals [dict create]
    set models [dict create]
    set temp 27.0
    set tnom 27.0
    set bodies [dict create]
    set stack {}
    set inside ""
    foreach pair [expand $header] {
        lassign $pair path line
        if {$inside ne ""} {
            if {[string match .ends* $line]} {
                if {$depth != 0} {
                    fail "$path: .if without .endif in subcircuit $inside"
                }
                set inside ""
                continue
            }
            if {[regexp {^\.(if|elseif|else|endif)\M} $line -> word]} {
                if {$word ne "if" && $depth == 0} {
                    fail "$path: .$word without .if in subcircuit $inside"
                }
                incr depth [expr {$word eq "if" ? 1 : $word eq "endif" ? -1 : 0}]
            }
            if {$capture} {
                dict with bodies $inside {
                    lappend lines $line
                }
            }
            continue
        }
        if {[conditional $line stack [list ::cdacbench::evaluate_with [list $globals]] $path]} {
            continue
        }
        if {![active $stack]} {
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set inside $name
            set depth 0
            set capture [expr {[dict exists $candidates $name] && ![dict exists $bodies $name]}]
            if {$capture} {
                set words [lsearch -all -inline -not [split [regsub -all {\s*=\s*} $rest =]] {}]
                set ports [lmap word $words {expr {[string first = $word] < 0 ? $word : [continue]}}]
                set defaults [assignments [join [lmap word $words {expr {[string first = $word] >= 0 ? $word : [continue]}}]]]
                dict set bodies $name [dict create ports $ports defaults $defaults lines {}]
            }
        } elseif {[regexp {^\.param\s+(.*)$} $line -> text]} {
            set globals [dict merge $globals [assignments $text]]
        } elseif {[string match .model* $line]} {
            lassign [model_card $line 0] name card
            dict set models $name $card
        } elseif {[regexp {^\.temp\s+(\S+)} $line -> value]} {
            set temp [number $value]
        } elseif {[regexp {^\.options?\s} $line]} {
            foreach {- name value} [regexp -all -inline {\m(temp|tnom)\s*=\s*(\S+)} $line] {
                set $name [number $value]
            }
        }
    }
    if {[llength $stack] > 0} {
        fail "[dict get [lindex $stack end] where]: .if without .endif"
    }
    if {$inside ne ""} {
        fail "the models of $header leave subcircuit $inside without .ends"
    }

    set defined [lmap mim [dict keys $candidates] {expr {[dict exists $bodies $mim] ? $mim : [continue]}}]
    if {$kit ne ""} {
        set mim [dict get [kit_table $kit] mim]
        if {$mim ni $defined} {
            fail "the models of $header define no $mim, the MiM of kit $kit"
        }
    } elseif {[llength $defined] == 0} {
        fail "the models of $header define no kit MiM ([join [dict keys $candidates] {, }])"
    } elseif {[llength $defined] > 1} {
        fail "the models of $header define the MiMs of more than one kit:\
            [join [lmap mim $defined {string cat [dict get $candidates $mim] " ($mim)"}] {, }]"
    } else {
        set mim [lindex $defined 0]
        set kit [dict get $candidates $mim]
    }
    set body [dict get $bodies $mim]
    if {[llength [dict get $body ports]] != 2} {
        fail "$mim has ports '[dict get $body ports]', two expected"
    }
    dict merge $body [dict create kit $kit mim $mim devices [dict get [kit_table $kit] devices] \
        globals $globals models $models temp $temp tnom $tnom]
}

# Name and card of a .model line. Only a C model's parameters are read.
proc ::cdacbench::model_card {line local} {
    if {![regexp {^\.model\s+(\S+)\s+([a-z][a-z0-9_]*)\s*(.*)$} $line -> name type rest]} {
        fail "unreadable .model line: $line"
    }
    set parameters {}
    if {$type eq "c"} {
        regexp {^\((.*)\)$} [string trim $rest] -> rest
        set parameters [assignments $rest]
    }
    list $name [dict create type $type parameters $parameters local $local]
}

# Capacitance of one unit for instance parameters such as {w 4 l 4}. An
# instance parameter outranks a .param of the same name in the body.
# Resistors inside the unit join nodes, and the C elements between its two
# ports add up.
proc ::cdacbench::mim_value {formula parameters} {
    set mim [dict get $formula mim]
    set globals [dict get $formula globals]
    set defaults [dict get $formula defaults]
    set models [dict get $formula models]
    set locals [dict create]
    set join [dict create]
    set elements {}
    set stack {}
    foreach line [dict get $formula lines] {
        set scopes [list [dict merge $defaults $locals $parameters] $globals]
        if {[conditional $line stack [list ::cdacbench::evaluate_with $scopes] "subcircuit $mim"]} {
            continue
        }
        if {![active $stack]} {
            continue
        }
        if {[regexp {^\.param\s+(.*)$} $line -> text]} {
            set locals [dict merge $locals [assignments $text]]
        } elseif {[string match .model* $line]} {
            lassign [model_card $line 1] name card
            dict set models $name $card
        } elseif {[regexp {^r\S*\s+(\S+)\s+(\S+)} $line -> a b]} {
            dict set join $a $b
        } elseif {[regexp {^c\S*\s+(\S+)\s+(\S+)\s*(.*)$} $line -> a b text]} {
            lappend elements $a $b $text
        } else {
            fail "$mim holds '$line', which the formula does not read"
        }
    }
    if {[llength $stack] > 0} {
        fail "subcircuit $mim: .if without .endif"
    }
    set scopes [list [dict merge $defaults $locals $parameters] $globals]
    lassign [dict get $formula ports] first second
    set ports [lsort [list [follow $join $first] [follow $join $second]]]
    set total 0.0
    foreach {a b text} $elements {
        if {[lsort [list [follow $join $a] [follow $join $b]]] eq $ports} {
            set total [expr {$total + [capacitor $text $scopes $models $formula]}]
        }
    }
    if {!($total > 0)} {
        fail "the $mim formula gives $total F for $parameters"
    }
    return $total
}

# Value of a C element from the text after its nodes, as ngspice gives it.
# With a value (c=) that value is taken; with a C model and no value the
# semiconductor capacitor model applies:
#   CJ (W - NARROW)(L - SHORT) + 2 CJSW ((L - SHORT) + (W - NARROW))
# or the model's CAP, with W from the element or DEFW (10 um), L from the
# element or 0, and NARROW and SHORT given, 2 DEL or 0. Either is then
# multiplied by 1 + TC1 dT + TC2 dT^2, scale and m.
# TC1 and TC2 are the element's, else the model's, else 0, and dT is the
# header's .temp (or the element's temp, plus dtemp) less TNOM, the model's
# or the header's (27 C by default). The sky130A unit is a value element with
# neither coefficient, so it reads the same at every corner, while cap_cmim
# follows its model's TC1 of 3.6 ppm/K (-0.02 % at -40 C, +0.04 % at 125 C).
proc ::cdacbench::capacitor {text scopes models formula} {
    set words {}
    set text [string trim $text]
    while {$text ne "" && ![regexp {^[a-z_][a-z0-9_.]*\s*=} $text]} {
        regexp {^(\{[^\}]*\}|'[^']*'|\S+)\s*(.*)$} $text -> word text
        lappend words $word
    }
    set value ""
    set model ""
    foreach word $words {
        if {[dict exists $models $word]} {
            set model $word
        } elseif {$value eq ""} {
            set value $word
        } else {
            fail "C element with two values: $words"
        }
    }
    set given [dict create]
    foreach {key expression} [assignments $text] {
        switch -- $key {
            c - cap - capacitance {
                if {$value ne ""} {
                    fail "C element with two values: $value and $key=$expression"
                }
                set value $expression
            }
            l - w - m - scale - tc1 - tc2 - temp - dtemp {
                dict set given $key [evaluate $expression $scopes]
            }
            ic {}
            default {
                fail "C element parameter $key=$expression is not read"
            }
        }
    }

    set card [dict create]
    set tnom [dict get $formula tnom]
    if {$model ne ""} {
        set found [dict get $models $model]
        if {[dict get $found type] ne "c"} {
            fail "C element names $model, a model of type [dict get $found type]"
        }
        set where [expr {[dict get $found local] ? $scopes : [lrange $scopes end end]}]
        dict for {key expression} [dict get $found parameters] {
            if {$key ni {cap cj cjsw defw defl narrow short del tc1 tc2 tnom di thick bv_max}} {
                fail "C model $model has $key, which is not read"
            }
            dict set card $key [evaluate $expression $where]
        }
        if {[dict exists $card tnom]} {
            set tnom [dict get $card tnom]
        }
    }
    if {$value ne ""} {
        set capacitance [evaluate $value $scopes]
    } elseif {$model eq ""} {
        fail "C element with neither a value nor a C model: [join $words]"
    } elseif {[dict exists $card cap]} {
        set capacitance [dict get $card cap]
    } elseif {![dict exists $card cj]} {
        fail "C model $model has no CJ (nor CAP), so its capacitance is not known"
    } else {
        set trim [expr {[dict exists $card del] ? 2 * [dict get $card del] : 0.0}]
        set narrow [expr {[dict exists $card narrow] ? [dict get $card narrow] : $trim}]
        set short [expr {[dict exists $card short] ? [dict get $card short] : $trim}]
        set cjsw [expr {[dict exists $card cjsw] ? [dict get $card cjsw] : 0.0}]
        set width [expr {([dict exists $given w] ? [dict get $given w] :
            [dict exists $card defw] ? [dict get $card defw] : 10e-6) - $narrow}]
        set length [expr {([dict exists $given l] ? [dict get $given l] : 0.0) - $short}]
        set capacitance [expr {[dict get $card cj] * $width * $length + 2 * $cjsw * ($length + $width)}]
    }

    set temp [expr {[dict exists $given temp] ? [dict get $given temp] :
        [dict get $formula temp] + ([dict exists $given dtemp] ? [dict get $given dtemp] : 0.0)}]
    set delta [expr {$temp - $tnom}]
    set coefficients {}
    foreach key {tc1 tc2} {
        lappend coefficients [expr {[dict exists $given $key] ? [dict get $given $key] :
            [dict exists $card $key] ? [dict get $card $key] : 0.0}]
    }
    lassign $coefficients tc1 tc2
    set factor [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    foreach key {scale m} {
        if {[dict exists $given $key]} {
            set factor [expr {$factor * [dict get $given $key]}]
        }
    }
    expr {$capacitance * $factor}
}

proc ::cdacbench::follow {join node} {
    set seen {}
    while {[dict exists $join $node] && $node ni $seen} {
        lappend seen $node
        set node [dict get $join $node]
    }
    return $node
}

# SMALL COUPLING CAPACITORS

# A copy of the netlist in which every coupling capacitor under below farads
# between two nets that are not among kept is split into two capacitors of
# the same value, one from each net to ground. Couplings to top, to the
# supplies and references (vdd, vss, vcm, vrefp, vrefn) and every capacitor
# of below or more stay as they are. Resistors join the nodes of one net, so
# a wiring node of vcm counts as vcm. Returns the number of capacitors split.
#
# The couplings of the extracted cdac tie the slice, gate and driver wiring
# into a mesh that KLU fills in heavily: on the ihp-sg13g2 extraction at
# 9fc2931, 9,064 couplings and 179,131 fill-in non-zeroes. With the 5,312
# couplings under 1 fF between other nets split, the fill-in is 115,635 and
# a 140 ns conversion (scripts/budget/tran140_cdac_sg13g2.sp, tt, one core)
# took 29 s of analysis in place of 100 s. With trtol 1 in both runs the top
# plate at the 13 slot ends differed by at most 0.2 uV (0.0003 LSB), while
# trtol 7 against 1 on the full netlist moved it by up to 51 uV: what the
# split changes is far under the error of the time step (doc/ci_budget.md,
# section Small couplings split to ground). Each node keeps its total
# capacitance; only the charge that one of the two nets pushes into the
# other through under 1 fF is lost, and neither net floats.
proc ::cdacbench::decouple {netlist out {below 1e-15} {kept {top vdd vss vcm vrefp vrefn}}} {
    set lines [lmap pair [expand $netlist] {lindex $pair 1}]
    # nets of each subcircuit, and of the top level under the name ""
    variable parent
    variable fixed_roots [dict create]
    array unset parent
    set scoped {}
    set scope ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set scope $name
        } elseif {[string match .ends* $line]} {
            set scope ""
        } elseif {[string index $line 0] eq "r"} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 4} {
                fail "unreadable resistor in $netlist: '$line'"
            }
            join_nets [local $scope [lindex $words 1]] [local $scope [lindex $words 2]]
        }
        lappend scoped $scope $line
    }
    set result {}
    set split 0
    foreach {scope line} $scoped {
        if {[string index $line 0] eq "c"} {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
            if {[llength $words] != 4} {
                fail "unreadable capacitor in $netlist: '$line'"
            }
            lassign $words element a b value
            set value [number [regsub {^c=} $value ""]]
            if {$value < $below && ![fixed $scope $a $kept] && ![fixed $scope $b $kept]} {
                set value [format %.10g $value]
                lappend result "${element}_a $a 0 $value" "${element}_b $b 0 $value"
                incr split
                continue
            }
        }
        lappend result $line
    }
    set file [open $out w]
    puts $file "* $netlist with $split coupling capacitors under $below F split to ground (written by benches/cdac_bench.tcl)"
    puts $file [join $result \n]
    close $file
    return $split
}

proc ::cdacbench::local {scope node} {
    node "" {} [expr {$node in {0 gnd} ? 0 : "$scope/$node"}]
}

# A node on ground or joined by resistors to one of the named nets.
proc ::cdacbench::fixed {scope node kept} {
    variable fixed_roots
    if {![dict exists $fixed_roots $scope]} {
        dict set fixed_roots $scope [lsort -unique [lmap name [concat $kept 0] {find [local $scope $name]}]]
    }
    expr {[find [local $scope $node]] in [dict get $fixed_roots $scope]}
}

# NETLIST CAPACITANCE

# Capacitance on the top plate of the cell, summed from the netlist: MiM units
# by the kit formula, and C elements. Resistors join pieces of one net.
# Returns groups (C of group k), termination, parasitic (everything else on
# top), units (MiM count of each group), unit (MiM capacitance of one unit,
# the mean over the twelve groups), slices (net names of each group), nets
# (count of slice nets of each group, one switch each), coupling (C elements
# from a group's slices to other slices, the termination and vcm) and
# switching (the part of the parasitic to nets other than the slices, vss,
# vdd, vrefp, vrefn and vcm, such as gate and control nets).
# A slice net is found by its name in any level of the hierarchy (b1_1, b12,
# bt, also as xarray/b1_1 or b1_1__3), so a net that carries two slice names
# fails, as does a device other than a capacitor on top. A subcircuit that
# the netlist does not define must be one of the kit's device models. Where
# no net is named bt, the termination is taken to sit on vcm, and everything
# between top and vcm counts as termination.
proc ::cdacbench::capsum {netlist cell formula} {
    set definitions [dict create]
    set current ""
    foreach pair [expand $netlist] {
        lassign $pair path line
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set current $name
            set ports [lmap word [split $rest] {expr {$word eq "" || [string first = $word] >= 0 ? [continue] : $word}}]
            dict set definitions $name [dict create ports $ports lines {}]
            continue
        }
        if {[string match .ends* $line]} {
            set current ""
            continue
        }
        if {$current ne ""} {
            dict with definitions $current {
                lappend lines $line
            }
        }
    }
    if {![dict exists $definitions $cell]} {
        fail "$netlist defines no subcircuit $cell"
    }
    set mim [dict get $formula mim]
    set models [dict get $formula devices]

    # flatten, collecting joins, capacitors and devices on nets
    variable parent
    variable aliases
    array unset parent
    array unset aliases
    set capacitors {}
    set devices {}
    set stack [list [list "" $cell {}]]
    while {[llength $stack] > 0} {
        set stack [lassign $stack item]
        lassign $item prefix name binding
        set definition [dict get $definitions $name]
        foreach line [dict get $definition lines] {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
            set element [lindex $words 0]
            switch -- [string index $element 0] {
                r {
                    lassign [lmap node [lrange $words 1 2] {node $prefix $binding $node}] a b
                    join_nets $a $b
                }
                c {
                    lassign [lmap node [lrange $words 1 2] {node $prefix $binding $node}] a b
                    set value [lindex $words 3]
                    regsub {^c=} $value "" value
                    lappend capacitors [list $a $b [number $value] $prefix$element]
                }
                x {
                    set names [lmap word [lrange $words 1 end] {expr {[string first = $word] >= 0 ? [continue] : $word}}]
                    set subckt [lindex $names end]
                    set nodes [lmap node [lrange $names 0 end-1] {node $prefix $binding $node}]
                    set parameters [dict create]
                    foreach word [lrange $words 1 end] {
                        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                            dict set parameters $key $value
                        }
                    }
                    if {$subckt eq $mim} {
                        set size [dict create]
                        set count 1.0
                        dict for {key value} $parameters {
                            switch -- $key {
                                m - mult - mf { set count [expr {$count * [number $value]}] }
                                default { dict set size $key [number $value] }
                            }
                        }
                        lappend capacitors [list {*}$nodes [list mim $size $count] $prefix$element]
                    } elseif {[dict exists $definitions $subckt]} {
                        set ports [dict get $definitions $subckt ports]
                        if {[llength $ports] != [llength $nodes]} {
                            fail "$prefix$element connects [llength $nodes] nodes to $subckt of [llength $ports] ports"
                        }
                        set inner [dict create]
                        foreach port $ports node $nodes {
                            dict set inner $port $node
                            lappend aliases($node) $prefix$element/$port
                        }
                        lappend stack [list $prefix$element/ $subckt $inner]
                    } elseif {$subckt in $models} {
                        lappend devices [list $prefix$element $subckt $nodes]
                    } else {
                        fail "$prefix$element instantiates $subckt, which $netlist does not define and kit [dict get $formula kit] does not list"
                    }
                }
                default {
                    set last [expr {[string index $element 0] in {m s e g} ? 4 : [string index $element 0] eq "q" ? 3 : 2}]
                    set nodes [lmap node [lrange $words 1 $last] {node $prefix $binding $node}]
                    lappend devices [list $prefix$element [string index $element 0] $nodes]
                }
            }
        }
    }

    # slice name of each net
    set labels [dict create]
    set slices [dict create]
    foreach node [array names parent] {
        set names [list $node]
        if {[info exists aliases($node)]} {
            lappend names {*}$aliases($node)
        }
        foreach alias $names {
            set base [regsub {__.*$} [lindex [split $alias /] end] ""]
            if {[regexp {^b([0-9]+)(?:_[0-9]+)?$} $base -> group] && $group >= 1 && $group <= 12} {
                set label [expr {int($group)}]
            } elseif {$base eq "bt"} {
                set label bt
            } else {
                continue
            }
            set root [find $node]
            if {[dict exists $labels $root] && [dict get $labels $root] ne $label} {
                fail "one net carries the slice names of [dict get $labels $root] and $label ($alias)"
            }
            dict set labels $root $label
            dict lappend slices $label [regsub {__.*$} $alias ""]
        }
    }
    if {![info exists parent(top)]} {
        fail "$cell has no node top"
    }
    # a termination tied to vcm in the cell has no net of its own
    if {"bt" ni [dict values $labels] && [info exists parent(vcm)]} {
        set root [find vcm]
        if {[dict exists $labels $root]} {
            fail "the vcm net carries the slice name of [dict get $labels $root]"
        }
        dict set labels $root bt
        dict lappend slices bt vcm
    }
    set top [find top]
    if {[dict exists $labels $top]} {
        fail "the top plate carries the slice name of [dict get $labels $top]"
    }
    foreach device $devices {
        lassign $device name kind nodes
        foreach node $nodes {
            if {[find $node] eq $top} {
                fail "$name ($kind) is on the top plate, and only capacitance on it can be summed"
            }
        }
    }

    set groups [dict create]
    set units [dict create]
    set mims [dict create]
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 bt} {
        dict set groups $k 0.0
        dict set units $k 0
        dict set mims $k 0.0
    }
    set parasitic 0.0
    set switching 0.0
    set static {}
    foreach name {vss vdd vrefp vrefn vcm} {
        if {[info exists parent($name)]} {
            lappend static [find $name]
        }
    }
    set values [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b value name
        set ends [list [find $a] [find $b]]
        set on [lsearch -all $ends $top]
        if {[llength $on] != 1} {
            continue
        }
        set other [lindex $ends [expr {1 - [lindex $on 0]}]]
        if {[lindex $value 0] eq "mim"} {
            lassign $value - size count
            if {![dict exists $values $size]} {
                dict set values $size [mim_value $formula $size]
            }
            set value [expr {$count * [dict get $values $size]}]
        }
        if {[dict exists $labels $other]} {
            set label [dict get $labels $other]
            dict set groups $label [expr {[dict get $groups $label] + $value}]
            if {[lindex $capacitor 2 0] eq "mim"} {
                dict set units $label [expr {[dict get $units $label] + [lindex $capacitor 2 2]}]
                dict set mims $label [expr {[dict get $mims $label] + $value}]
            }
        } else {
            set parasitic [expr {$parasitic + $value}]
            if {$other ni $static} {
                set switching [expr {$switching + $value}]
            }
        }
    }
    dict for {label value} $groups {
        if {!($value > 0)} {
            fail "no capacitance between top and the slice nets of [expr {$label eq "bt" ? "the termination" : "group $label"}]"
        }
    }
    set termination [dict get $groups bt]
    dict unset groups bt

    # unit and slice nets of the twelve groups
    set count 0
    set sum 0.0
    set nets [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        set count [expr {$count + [dict get $units $k]}]
        set sum [expr {$sum + [dict get $mims $k]}]
        dict set nets $k 0
    }
    if {!($count > 0)} {
        fail "no MiM unit between top and the slice nets"
    }
    set unit [expr {$sum / $count}]
    dict for {root label} $labels {
        if {$label ne "bt"} {
            dict incr nets $label
        }
    }

    # capacitance from each group's slices to the nets that vcm holds when the
    # group moves: other slices, the termination and vcm itself
    set held [expr {[info exists parent(vcm)] ? [find vcm] : ""}]
    set coupling [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        dict set coupling $k 0.0
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {[lindex $value 0] eq "mim"} {
            continue
        }
        set ends [lmap end [list [find $a] [find $b]] {
            expr {[dict exists $labels $end] ? [dict get $labels $end] : $end eq $held ? "bt" : ""}
        }]
        lassign $ends one other
        if {$one eq "" || $other eq "" || $one eq $other} {
            continue
        }
        foreach label [list $one $other] {
            if {$label ne "bt"} {
                dict set coupling $label [expr {[dict get $coupling $label] + $value}]
            }
        }
    }
    dict create groups $groups termination $termination parasitic $parasitic units $units unit $unit \
        slices $slices nets $nets coupling $coupling switching $switching
}

proc ::cdacbench::node {prefix binding node} {
    variable parent
    if {$node in {0 gnd}} {
        set node 0
    } elseif {[dict exists $binding $node]} {
        set node [dict get $binding $node]
    } else {
        set node $prefix$node
    }
    if {![info exists parent($node)]} {
        set parent($node) $node
    }
    return $node
}

proc ::cdacbench::find {node} {
    variable parent
    while {$parent($node) ne $node} {
        set parent($node) [set node $parent($parent($node))]
    }
    return $node
}

proc ::cdacbench::join_nets {a b} {
    variable parent
    set a [find $a]
    set b [find $b]
    if {$a ne $b} {
        set parent($a) $b
    }
}
