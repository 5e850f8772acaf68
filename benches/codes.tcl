# Closed-loop conversions of cdac: codes against the design-weight loop, and
# the top plate at each slot end against its settled value.
# Run by signoff as a command bench: tclsh benches/codes.tcl
#
# The first ngspice run holds the 13 .ac states of the linearity bench for
# W(k) and two settled transient moves for the gain g. The inputs sit at
# code centres of the design-weight loop with that g, so the conversions are
# written once that run has ended. The first two conversions run alone, and
# the bench stops after them when they hold a code off the model. The other
# 18 run four to a transient, five transients at once, each run starting
# from rest with an extreme code (see ::codes::conversions).
#
# The sequencer (benches/sar_sequencer.v) runs under d_cosim in Icarus. It
# holds no delays of its own, because Icarus cannot step back in time: with
# en delayed inside the Verilog, ngspice rejected a time point at ss_cold
# after Icarus had passed it and printed a time reversal error. en is
# delayed 0.5 ns by a d_buffer instead, which XSPICE can roll back.
#
# HAND CALCULATION, step 1 at tt
# Group 1 moves through one loop, its eight vrefp paths in series with the
# vcm gates of the other 512 units. switch_ron gives 51.7 ohm for that loop
# on the extracted switch at tt, and the rails and slice wires add at most
# a few ohm more. The netlist sums give C1 = 18.48 pF, the rest of the array
# 18.48 pF and Cp = 1.04 pF, so the series capacitance is
# 18.48 x 19.52 / 37.99 = 9.49 pF, and the group-1 bottom plates add
# 1.37 pF to slices that vcm holds, 10.87 pF in all.
#
#   tau = 51.7 ohm x 10.87 pF                                   0.56 ns
#   en rises 0.6 ns into the slot, so t = 10 - 0.7                9.3 ns
#   g W(1) exp(-t/tau) = 498 x 6.5e-8                         3e-5 LSB
#
# The bench reads 0.023 LSB at tt, the same 0.012 to 0.023 LSB in every
# conversion and unchanged through the later slots, so the tt figure is a
# held offset and not the settling of step 1. At ss_cold the same sum gave
# 97.1 ohm, 12.34 pF, 1.20 ns and 0.21 LSB before the vcm gate of 05078ce,
# and was not redone since. The bench on the extraction of 24b9a00 reads
# 1.4 to 2.0 LSB at step 1 in every conversion at ss_cold with trtol 1,
# and 1.6 to 2.2 LSB with trtol 7 (the comparison at ::codes::deck): the
# vcm gates are weak at mid-rail when cold, and the figure stays far under
# its limit of 10 LSB. The bench's arithmetic is held to one time constant
# within 10 % by the stand-in test with a 181 ohm loop (tests/codes.test).

source [file join [file dirname [file normalize [info script]]] cdac_bench.tcl]
source [file join $::cdacbench::root benches linearity.tcl]

namespace eval ::codes {
    variable steps 12
    variable period 10e-9        ;# one slot, one clock
    variable sampling 2          ;# clocks of sampling
    variable delay 0.1e-9        ;# clock to sequencer output
    variable edge 0.1e-9
    # extreme and middle codes in turn, the middle ones at the two major
    # carries (511, 512, 757, 758) and at the references of steps 2 and 3
    variable codes {0 511 1023 512 1 757 1022 758 2 266 1021 265 3 379 1020 645 7 871 1016 153}
    variable sequencer sar_sequencer
    # conversions of the first run, and of each run after it; each run
    # starts with an extreme code
    variable alone 2
    variable chunk 4
}

proc ::codes::conversion {} {
    variable steps
    variable period
    variable sampling
    expr {($sampling + $steps) * $period}
}

# End of slot k of conversion i, both from 1.
proc ::codes::slot_end {i k} {
    variable period
    variable sampling
    expr {($i - 1) * [conversion] + ($sampling + $k) * $period}
}

# WEIGHTS

# The .ac states of the linearity bench give W(k) and a small-signal gain.
# At ff_hot the off switches of a slice conduct enough at 1 MHz that the
# states read every group about 1 % low (gain 0.9579 against 0.9678 from a
# settled step), while the leakage current itself moves a bottom plate by
# well under a millivolt. A conversion sees the settled step, so the same
# run ends with two transients from the all-vcm state that move every group
# at once, to vrefp and to vrefn. sel sits at its level from the operating
# point on, so only en moves, and its coupling to top, which adds to one
# move and takes from the other, leaves their mean.
proc ::codes::prelude {header netlist vdd} {
    variable steps
    set text [::linearity::deck $header $netlist $vdd]
    set en [pwl [list 0 0 5.4e-9 0 5.5e-9 $vdd]]
    set sources [dict create]
    foreach k [range $steps] {
        dict set sources "Ven$k en$k 0 0" "Ven$k en$k 0 dc 0 $en"
    }
    set lines [split $text \n]
    set edited 0
    set lines [lmap line $lines {
        if {[dict exists $sources $line]} {
            incr edited
            dict get $sources $line
        } else {
            set line
        }
    }]
    set end [lsearch -exact $lines .endc]
    if {$edited != $steps || $end < 0} {
        ::cdacbench::fail "the linearity deck no longer has the en sources or the .endc that the prelude edits"
    }
    set tran [list "* SETTLED MOVES OF THE WHOLE ARRAY"]
    foreach move {up down} level [list $vdd 0] sign {{} -} {
        foreach k [range $steps] {
            lappend tran "alter @vsel$k\[dc\] = $level"
        }
        lappend tran "tran 1n 25.5n" "meas tran m_${move}_from find v(top) at=5n" \
            "meas tran m_${move}_to find v(top) at=25.5n" \
            "let move_$move = ${sign}(m_${move}_to - m_${move}_from)" "print move_$move" "destroy all"
    }
    join [linsert $lines $end {*}$tran] \n
}

# Gain from the settled moves of all twelve groups, the mean of the two
# directions, with the termination taken as the mean unit as the .ac states
# take it. Returns the gain and the two moves in volts.
proc ::codes::gain {text vdd} {
    set values [::cdacbench::printed $text {move_up move_down}]
    foreach name {move_up move_down} {
        set gain [expr {1024 / 1023.0 * [dict get $values $name] / ($vdd / 2)}]
        if {!($gain > 0.5 && $gain <= 1)} {
            ::cdacbench::fail "$name gives a gain of $gain, outside 0.5 to 1"
        }
    }
    set mean [expr {([dict get $values move_up] + [dict get $values move_down]) / 2}]
    list [expr {1024 / 1023.0 * $mean / ($vdd / 2)}] [dict get $values move_up] [dict get $values move_down]
}

# INPUTS

# Centre of code c of the design-weight loop referred to vcm, in LSB above
# vrefn: code c starts at 1024 - g (1024 - c) and is g wide.
proc ::codes::centre {code gain} {
    expr {1024 - $gain * (1023.5 - $code)}
}

proc ::codes::pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [format %.6g $time] [format %.10g $value]
    }
    return "PWL([join $text])"
}

# DECK

# inputs in volts, one a conversion. Each input changes 0.5 ns before its
# conversion starts, while the sampling switch is open. first is the number
# of the first conversion, which names the readings; the times count from
# the start of this run.
#
# The clock crosses 0.5 on its 50 ps rising edge at each slot end and falls
# 0.1 ns later, together with the sequencer's outputs, so that its edges
# add few time points of their own. With trtol 7, a clock with 10 ps edges
# and a falling edge mid-slot took 2,639 time points for three conversions
# at tt, and this one 2,210.
#
# XSPICE cuts trtol from its default of 7 to 1 once a deck holds an A
# device, which takes the analog part to 3,921 time points for those three
# conversions. The deck sets it back to 7, the value of every bench
# without A devices. The whole bench, run at tt and ss_cold with either
# value on the extraction of 24b9a00, gave the same 20 codes. With 7 the
# step figures moved by at most 0.025 LSB (step 3, ss_cold), 0.0044 LSB
# at steps 10 to 12, and 0.16 LSB at step 1 (2.01 to 2.18 LSB against its
# limit of 10), and a corner took 15 minutes in place of 24. The stand-in
# test reads 0.031 LSB at step 2 with 7 (tests/codes.test).
proc ::codes::deck {header netlist vdd inputs {first 1}} {
    variable steps
    variable period
    variable delay
    variable edge
    variable sequencer
    set count [llength $inputs]
    set length [conversion]
    set points [list 0 [lindex $inputs 0]]
    for {set i 1} {$i < $count} {incr i} {
        set at [expr {$i * $length}]
        lappend points [expr {$at - 0.5e-9}] [lindex $inputs $i-1] [expr {$at - 0.4e-9}] [lindex $inputs $i]
    }
    # The last decision reaches its output after the last slot end, so the
    # run goes 5 ns further.
    set stop [expr {$count * $length + 5e-9}]
    set en [lmap k [range $steps] {string cat en $k}]
    set sel [lmap k [range $steps] {string cat sel $k}]
    set decisions [lmap k [range $steps] {string cat decision $k}]
    set lines [list "* cdac closed-loop conversions (written by benches/codes.tcl)" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "* SUPPLIES AND REFERENCES" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" "Vrefp vrefp 0 {vdd}" "Vrefn vrefn 0 0" "Vcm vcm 0 {vdd/2}" "" \
        "* INPUT AND SAMPLING SWITCH" \
        "Vin in 0 [pwl $points]" \
        "Ssample top in sample 0 sampling" \
        ".model sampling sw vt=0.5 vh=0.1 ron=10 roff=1e12" "" \
        "* CLOCK, rising at every slot end" \
        [format "Vclock clock 0 PULSE(0 1 %.6g 50p 50p 50p %.6g)" [expr {$period - 25e-12}] $period] \
        "Aclock \[clock\] \[d_clock\] threshold" \
        ".model threshold adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12" "" \
        "* COMPARATOR" \
        "Acompare \[%vd(top vcm)\] \[d_comp\] comparator" \
        ".model comparator adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12" "" \
        "* SEQUENCER" \
        "Asequencer \[d_clock d_comp\] \[d_sample [join [lmap name [concat $en $sel $decisions] {string cat d_ $name}]]\] sequencer" \
        ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"$sequencer\"\] delay=[format %.6g $delay]" \
        "* en follows the sequencer 0.5 ns late and falls with it, so sel settles first" \
        {*}[lmap name $en {string cat "A$name d_$name d_late_$name enable"}] \
        ".model enable d_buffer rise_delay=0.5n fall_delay=1p" \
        "Acontrols \[[join [lmap name $en {string cat d_late_ $name}]] [join [lmap name $sel {string cat d_ $name}]]\] \[[join [concat $en $sel]]\] controls" \
        [format ".model controls dac_bridge out_low=0 out_high=%.6g t_rise=%.6g t_fall=%.6g" $vdd $edge $edge] \
        "Alevels \[d_sample [join [lmap name $decisions {string cat d_ $name}]]\] \[sample [join $decisions]\] levels" \
        [format ".model levels dac_bridge out_low=0 out_high=1 t_rise=%.6g t_fall=%.6g" $edge $edge] "" \
        "Xdut [join $::cdacbench::ports] cdac" "" \
        "* the operating point of every extracted node would fill the log" \
        ".options noinit" \
        ".tran 1n [format %.6g $stop]" "" \
        ".control" "set xtrtol=7" "save top [join $decisions]" "run"]
    for {set i 1} {$i <= $count} {incr i} {
        set n [expr {$first + $i - 1}]
        for {set k 1} {$k <= $steps} {incr k} {
            lappend lines [format "meas tran top_%d_%d find v(top) at=%.6g" $n $k [slot_end $i $k]]
        }
        # decisions hold through the next sampling phase
        set read [format %.6g [expr {$i * $length + 5e-9}]]
        for {set k 1} {$k <= $steps} {incr k} {
            lappend lines "meas tran decision_${n}_$k find v(decision$k) at=$read"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc ::codes::range {count} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result $k
    }
    return $result
}

proc ::codes::names {count {first 1}} {
    variable steps
    set names {}
    for {set i $first} {$i < $first + $count} {incr i} {
        for {set k 1} {$k <= $steps} {incr k} {
            lappend names top_${i}_$k decision_${i}_$k
        }
    }
    return $names
}

# FIGURES

# Decisions of conversion i, d(1) first. A level that is neither 0 nor 1 is
# an unknown state of the sequencer and fails.
proc ::codes::decisions {values i} {
    variable steps
    set result {}
    for {set k 1} {$k <= $steps} {incr k} {
        set level [dict get $values decision_${i}_$k]
        if {abs($level) < 0.1} {
            lappend result 0
        } elseif {abs($level - 1) < 0.1} {
            lappend result 1
        } else {
            ::cdacbench::fail "decision $k of conversion $i reads $level, neither 0 nor 1"
        }
    }
    return $result
}

# Code of a decision list by Eq. (2) with the design weights p.
proc ::codes::decode {decisions p} {
    set code [lindex $p 0]
    set M [llength $p]
    for {set k 1} {$k < $M} {incr k} {
        incr code [expr {[lindex $decisions $k-1] ? [lindex $p $k] : -[lindex $p $k]}]
    }
    if {![lindex $decisions end]} {
        incr code -1
    }
    return $code
}

# Settled top plate after each step of one conversion, in volts: the input
# plus the move of every group that has left vcm, group k moving by
# +-g W(k) LSB.
proc ::codes::settled {input decisions W gain vdd} {
    set lsb [expr {$vdd / 2048.0}]
    set level $input
    set result {}
    foreach weight $W k [range [llength $W]] {
        set up [expr {$k == 1 || ![lindex $decisions $k-2]}]
        set level [expr {$level + ($up ? 1 : -1) * $gain * $weight * $lsb}]
        lappend result $level
    }
    return $result
}

# Figures of the transient. expected holds the code of the design-weight
# loop for each input, inputs the inputs in volts. Returns matched, the
# worst error of each step in LSB with the conversion that sets it, and
# each conversion's code.
proc ::codes::figures {values inputs expected W gain vdd p} {
    variable steps
    if {[llength $W] != $steps} {
        ::cdacbench::fail "[llength $W] weights for $steps steps"
    }
    set lsb [expr {$vdd / 2048.0}]
    set matched 0
    set codes {}
    set worst [lrepeat $steps {-1.0 0}]
    foreach input $inputs model $expected i [range [llength $inputs]] {
        set decisions [decisions $values $i]
        set code [decode $decisions $p]
        lappend codes $code
        if {$code == $model} {
            incr matched
        }
        foreach level [settled $input $decisions $W $gain $vdd] k [range $steps] {
            set error [expr {abs([dict get $values top_${i}_$k] - $level) / $lsb}]
            if {$error > [lindex $worst $k-1 0]} {
                lset worst $k-1 [list $error $i]
            }
        }
    }
    dict create matched $matched worst $worst codes $codes
}

# MAIN

proc ::codes::compile {folder} {
    variable sequencer
    set source [file join $::cdacbench::root benches $sequencer.v]
    if {[catch {exec iverilog -o [file join $folder $sequencer] $source 2>@1} message]} {
        ::cdacbench::fail "iverilog could not compile $source: $message"
    }
}

proc ::codes::main {} {
    variable codes
    set header [::cdacbench::input header]
    set netlist [::cdacbench::input netlist]
    set folder [::cdacbench::setting dir]
    set vdd [::cdacbench::vdd]
    set p [dict get [weights::design] p]
    file mkdir $folder
    compile $folder
    # the couplings under 1 fF between other nets than top, the supplies and
    # the references go to ground (::cdacbench::decouple)
    set split [file join [file normalize $folder] decoupled.spice]
    ::cdacbench::decouple $netlist $split
    set netlist $split

    # WEIGHTS
    set text [::cdacbench::simulate $folder codes_weights [prelude $header $netlist $vdd]]
    set weights [::linearity::weights [::linearity::states $text]]
    set W [dict get $weights W]
    lassign [gain $text $vdd] gain up down

    # INPUTS
    set inputs {}
    set expected {}
    set loop {}
    set lsb [expr {$vdd / 2048.0}]
    foreach code $codes {
        set x [centre $code $gain]
        lappend inputs [expr {$x * $lsb}]
        lappend expected [lindex [weights::convert_vcm $x $gain $p] 0]
        # the same loop with the measured weights in place of the design ones
        set moves [lmap weight [lrange $W 1 end] {expr {$gain * $weight}}]
        lappend loop [lindex [weights::approximate $x [expr {1024 - $gain * [lindex $W 0]}] $moves $p {}] 0]
    }

    # CONVERSIONS
    set run [list ::codes::transients $folder $header $netlist $vdd]
    lassign [conversions $run $inputs $expected $W $gain $vdd $p] result done

    puts [format "gain = %.10g" $gain]
    puts [format "gain_ac = %.10g" [dict get $weights gain]]
    puts [format "move_up_mv = %.6g" [expr {1e3 * $up}]]
    puts [format "move_down_mv = %.6g" [expr {1e3 * $down}]]
    foreach weight $W k [range [llength $W]] {
        puts [format "w%d_lsb = %.10g" $k $weight]
    }
    set made [lrange $loop 0 $done-1]
    foreach code [dict get $result codes] model [lrange $expected 0 $done-1] measured $made i [range $done] {
        puts [format "code%d = %d" $i $code]
        puts [format "code%d_model = %d" $i $model]
        puts [format "code%d_measured_weights = %d" $i $measured]
    }
    set agree 0
    foreach code [dict get $result codes] measured $made {
        incr agree [expr {$code == $measured}]
    }
    puts "matched_measured_weights = $agree"
    puts "matched = [dict get $result matched]"
    if {$done < [llength $inputs]} {
        puts stderr "codes: stopped after conversion $done of [llength $inputs], as the first run held a code off the model; no step figures"
        return
    }
    foreach pair [dict get $result worst] k [range [llength $W]] {
        lassign $pair error i
        puts [format "step%d_lsb = %.6g" $k $error]
        puts stderr "codes: step $k worst in conversion $i (code [lindex $codes $i-1])"
    }
}

# Transients of the conversions given, all at once: runs is a list of
# {inputs first} pairs, first numbering the first conversion of each.
# Returns the readings of them all.
proc ::codes::transients {folder header netlist vdd runs} {
    set decks {}
    set names {}
    foreach pair $runs {
        lassign $pair inputs first
        lappend decks codes$first [deck $header $netlist $vdd $inputs $first]
        lappend names [names [llength $inputs] $first]
    }
    set values [dict create]
    foreach text [::cdacbench::simulate_all $folder $decks] list $names {
        set values [dict merge $values [::cdacbench::printed $text $list]]
    }
    return $values
}

# The conversions through the command prefix run, called with a list of
# {inputs first} pairs that it simulates at once. The first run, of alone
# conversions, goes alone: when it holds a code off the model, the row has
# failed and the bench stops there, since the other runs would take most of
# its time. Otherwise the other runs, of chunk conversions, go together, so
# that a corner takes the time of a run of two and a run of four. Conversion
# 2 sits at the major carry at 511, where the step-2 switch wired to a
# group-3 slice (tests/faults/step2_switch_to_group3.patch) read 501 or 521
# at every corner of both kits in the CI run at 09c1104. Returns the
# figures of the conversions made and their count.
proc ::codes::conversions {run inputs expected W gain vdd p} {
    variable alone
    variable chunk
    set count [llength $inputs]
    set head [expr {min($alone, $count)}]
    set values [{*}$run [list [list [lrange $inputs 0 $head-1] 1]]]
    set result [figures $values [lrange $inputs 0 $head-1] [lrange $expected 0 $head-1] $W $gain $vdd $p]
    if {[dict get $result matched] < $head || $head == $count} {
        return [list $result $head]
    }
    set rest {}
    for {set start [expr {$head + 1}]} {$start <= $count} {incr start $chunk} {
        set last [expr {min($start + $chunk - 1, $count)}]
        lappend rest [list [lrange $inputs $start-1 $last-1] $start]
    }
    set values [dict merge $values [{*}$run $rest]]
    list [figures $values $inputs $expected $W $gain $vdd $p] $count
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::codes::main} message]} {
        puts stderr "codes: $message"
        exit 1
    }
}
