# Weights of cdac from 13 .ac states and from the netlist's capacitance, and
# the linearity that the design-weight decoding gives with them.
# Run by signoff as a command bench: tclsh benches/linearity.tcl

source [file join [file dirname [file normalize [info script]]] cdac_bench.tcl]
lappend auto_path [file join $::cdacbench::root weights]
package require weights

namespace eval ::linearity {
    variable frequency 1e6
    variable units 1024    ;# W(k) in LSB is 1024 C(k)/C(array)
}

# DECK

# State k (1 to 12) puts group k at vrefp, the 13th leaves every group at vcm
# and so reads the coupling of the vrefp wiring to top alone.
proc ::linearity::deck {header netlist vdd} {
    variable frequency
    set lines [list "* cdac weights, 13 .ac states (written by benches/linearity.tcl)" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "* SUPPLIES AND REFERENCES" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" "Vrefp vrefp 0 dc {vdd} ac 1" "Vrefn vrefn 0 0" "Vcm vcm 0 {vdd/2}" "" \
        "* DC path of the top plate, 4 kohm of reactance at 1 MHz against 1 Gohm" \
        "Rtop top vcm 1e9" "" "* CONTROLS"]
    for {set k 1} {$k <= 12} {incr k} {
        lappend lines "Ven$k en$k 0 0" "Vsel$k sel$k 0 0"
    }
    lappend lines "" "Xdut [join $::cdacbench::ports] cdac" "" ".control" "set numdgt=12" "save top"
    for {set state 1} {$state <= 13} {incr state} {
        if {$state <= 12} {
            lappend lines "alter @ven$state\[dc\] = $vdd" "alter @vsel$state\[dc\] = $vdd"
        }
        lappend lines "ac lin 1 $frequency $frequency" "let state$state = real(v(top))" "print state$state"
        # every plot is dropped at once, or the 13 states keep their nodes
        lappend lines "destroy all"
        if {$state <= 12} {
            lappend lines "alter @ven$state\[dc\] = 0" "alter @vsel$state\[dc\] = 0"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# WEIGHTS

# V(top) of state k is (C(k) + Cw) / Ctot, with Cw the coupling of the vrefp
# wiring to top and Ctot = C(array) + Cp, so V(k) - V(13) is C(k) / Ctot.
# The termination unit stays at vcm in every state and cannot be seen. It is
# taken as the mean unit of the groups, 1/1023 of their sum, so
# g = C(array) / Ctot = 1024/1023 x the sum of V(k) - V(13). A termination
# that is 1 % off the mean moves every W(k) by 1e-5 of itself.
proc ::linearity::weights {states} {
    variable units
    if {[llength $states] != 13} {
        ::cdacbench::fail "[llength $states] states, 13 expected"
    }
    set coupling [lindex $states 12]
    set moves [lmap state [lrange $states 0 11] {expr {$state - $coupling}}]
    set sum [tcl::mathop::+ {*}$moves]
    if {!($sum > 0)} {
        ::cdacbench::fail "the groups move top by [format %.6g $sum] in all, no array is seen"
    }
    set gain [expr {$units / ($units - 1.0) * $sum}]
    set W [lmap move $moves {expr {$units * $move / $gain}}]
    dict create W $W gain $gain parasitic_pct [expr {100 * (1 / $gain - 1)}] coupling $coupling
}

proc ::linearity::states {text} {
    set names [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13} {string cat state $k}]
    set values [::cdacbench::printed $text $names]
    lmap name $names {dict get $values $name}
}

# Figures of the simulated states, in print order.
proc ::linearity::figures {text p} {
    set weights [weights [states $text]]
    set W [dict get $weights W]
    set result [weights::linearity $W $p]
    set figures [dict create]
    foreach key {dnl_lsb dnl_exact_lsb inl_lsb} {
        dict set figures $key [dict get $result $key]
    }
    dict set figures top_parasitic_pct [dict get $weights parasitic_pct]
    dict set figures dnl_met [weights::met [dict get $result dnl_lsb] [dict get $result dnl_exact_lsb]]
    set k 0
    foreach weight $W {
        dict set figures w[incr k]_lsb $weight
    }
    dict set figures gain [dict get $weights gain]
    list $figures $result
}

# SECOND METHOD

# Weights and parasitic from the capacitance sums, as the states would show
# them: C(array) is the groups and the termination, Cp everything else on top.
proc ::linearity::summed {sums} {
    variable units
    set groups [dict values [dict get $sums groups]]
    set array [expr {[tcl::mathop::+ {*}$groups] + [dict get $sums termination]}]
    dict create W [lmap value $groups {expr {$units * $value / $array}}] \
        parasitic_pct [expr {100 * [dict get $sums parasitic] / $array}]
}

# Worst gap in percent over the 12 weights, each against its own sum, and the
# parasitic, as the difference of the two top_parasitic_pct figures. The
# parasitic is not compared relative to itself, because the states read the
# slices' own small-signal loss with it: an off switch on a slice at vrefp
# leaves the slice 1 - 3.8e-5 of the excitation at 10 kHz on the extracted
# cdac at tt, and the 1 MHz point adds (w tau)^2, so Cp reads 2.819 % against
# 2.814 % summed, 0.19 % of itself but 0.005 points of the array. Both losses
# are alike in every slice, so the weights keep them out.
proc ::linearity::gap {simulated summed} {
    set worst -1.0
    set names [lmap k {1 2 3 4 5 6 7 8 9 10 11 12} {string cat w $k}]
    foreach name $names one [dict get $simulated W] other [dict get $summed W] {
        if {$other == 0} {
            ::cdacbench::fail "$name is 0 in the netlist sums, so no relative gap exists"
        }
        set gap [expr {100 * abs($one / $other - 1)}]
        if {$gap > $worst} {
            set worst $gap
            set where $name
        }
    }
    set gap [expr {abs([dict get $simulated parasitic_pct] - [dict get $summed parasitic_pct])}]
    if {$gap > $worst} {
        set worst $gap
        set where cp
    }
    list $worst $where
}

# MAIN

proc ::linearity::main {} {
    set header [::cdacbench::input header]
    set netlist [::cdacbench::input netlist]
    set folder [::cdacbench::setting dir]
    set vdd [::cdacbench::vdd]
    set p [dict get [weights::design] p]

    # the netlist is read before the run, so a netlist without an array stops it early
    set formula [::cdacbench::mim_formula $header [::cdacbench::given_kit]]
    set sums [::cdacbench::capsum $netlist cdac $formula]

    # the runs see the couplings under 1 fF between other nets than top, the
    # supplies and the references split to ground (::cdacbench::decouple);
    # the sums above read the netlist as it is
    file mkdir $folder
    set split [file join [file normalize $folder] decoupled.spice]
    ::cdacbench::decouple $netlist $split
    set text [::cdacbench::simulate $folder linearity [deck $header $split $vdd]]
    lassign [figures $text $p] figures result
    dict for {name value} $figures {
        puts [format "%s = %.10g" $name $value]
    }

    # Under a mismatch sample the sums stay nominal, since the formula takes
    # the mean of each random term, so the gap then shows the sample's mismatch.
    set simulated [weights [states $text]]
    set summed [summed $sums]
    lassign [gap $simulated $summed] worst where
    puts [format "top_parasitic_sum_pct = %.10g" [dict get $summed parasitic_pct]]
    set groups [tcl::mathop::+ {*}[dict values [dict get $sums groups]]]
    puts [format "termination_units = %.6g" [expr {1023 * [dict get $sums termination] / $groups}]]
    puts [format "method_gap_pct = %.6g" $worst]

    # A gate or control net moves during a conversion while top floats, so
    # its coupling to top is a code-dependent error that no .ac state sees.
    puts [format "top_switching_ff = %.6g" [expr {1e15 * [dict get $sums switching]}]]
    puts stderr "linearity: largest method gap at $where"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::linearity::main} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
