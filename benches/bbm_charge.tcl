# Charge that each move of a group draws through the source it leaves, while
# the top plate is held at vcm.
# Run by signoff as a command bench: tclsh benches/bbm_charge.tcl
#
# A move away from vcm is judged by the charge of the vcm source, and a move
# back to vcm by the charge of the reference it leaves, because the vcm source
# then carries the group's own charge back. With break-before-make intact the
# judged source carries the gate feedthrough of the switch that opens, and
# any crossover adds the charge that flows from one reference to the other.
#
# The figure is the judged charge per switch of the group, in Q_LSB = C_unit
# (Vrefp - Vcm). Every slice has the same switch, so its feedthrough does not
# scale with the slice, and a share of the slice charge would read 64 times
# higher for a one-unit slice than for a full one.
#
# Each move gets 20 ns, the sampling phase, because group 1 returning from
# vrefp at ss_cold needs more than 10 ns. The out and back charge of every
# excursion is printed to show that it completes.
#
# A quiet window of the same length, with every group at vcm, is measured
# after the operating point and subtracted from each move. At ff_hot the
# static leakage into vcm reaches several uA, which would otherwise dominate
# the small groups.
#
# On the extracted cdac a move away also pushes the coupling of the group's
# bottom plates into the slices that vcm holds: group 1 has 1.37 pF to other
# slices and vcm (most of it to group 2), 1.24 pC at tt, against about
# 0.15 pC of feedthrough. That charge is taken from the netlist's C elements
# (the coupling of ::cdacbench::capsum) and added back before the move is
# judged, so the figure keeps the feedthrough and any crossover.
#
# HAND CALCULATION, one switch moving from vcm to vrefp at tt
# The Vcm gate of cdac_switch is five nfet_01v8_lvt fingers (w 7, l 0.15) and
# one pfet_01v8_lvt finger (w 7, l 0.35). Their cards (nlowvt_model.8 and
# plowvt_model.7 of the continuous models, sw_func_tox_lv_ratio 1 at tt) give
#
#   nfet cgso 2.3929e-10 F/m over Weffcv = 7 - 2 x 0.026 um     1.663 fF a finger
#   pfet cgso 2e-11 F/m over 7 um (dwc 0)                        0.140 fF
#   vcm side, 5 x 1.663 on the n gate, 0.14 on the p gate         8.315 and 0.140 fF
#
# en rises by vdd, so the n gate falls by 1.8 V and the p gate rises by 1.8 V,
# and the vcm source feeds (8.315 - 0.140) fF x 1.8 V = 14.72 fC into the
# vcm-side overlaps. The slice-side overlaps add at most another 8.175 fF x
# 0.54 V = 4.41 fC if the gate conducts up to 0.3 vdd (the stand-in's
# threshold), 19.13 fC in all. Against Q_LSB = 34.445 fF x 0.9 V = 31.0 fC
# the switch reads between 0.475 and 0.617. The bias-dependent overlap (cgsl,
# up to 0.16 fF a nfet finger), the fringe (cf) and the channel charge are
# left out.
#
# The stand-in (tests/cases/cdac_standin.spice) holds the overlaps of four
# nfet fingers, scaled by slice size, and reads 12.40 fC a switch for group 1
# at tt, 0.40 Q_LSB. The extracted cdac with four fingers read 20.2 fC a
# switch there, 0.65 Q_LSB.
#
# At ff_hot the Vcm gate of a slice held at vrefp leaks about 2.1 uA into
# vcm, which the quiet window cannot remove because it flows only after the
# move. Over the 19 ns after the edge it is about 1.4 Q_LSB a switch, against
# the feedthrough, so a move to vrefp reads between -1.1 and -0.25 Q_LSB there.
#
source [file join [file dirname [file normalize [info script]]] cdac_bench.tcl]

namespace eval ::bbm_charge {
    variable slot 20e-9        ;# one move, the sampling phase
    variable edge 100e-12
    variable sel_lead 0.5e-9   ;# sel settles before en rises
    variable en_delay 1e-9
    variable moves {to_vrefp from_vrefp to_vrefn from_vrefn}
    variable sources {vcm vrefp vrefn}
}

# Slot 0 settles and slot 1 is the quiet window, then group k makes its four
# moves in slots 4k-2 to 4k+1.
proc ::bbm_charge::start {group move} {
    variable slot
    variable moves
    expr {(4 * ($group - 1) + [lsearch $moves $move] + 2) * $slot}
}

proc ::bbm_charge::pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [format %.6g $time] [format %.6g $value]
    }
    return "PWL([join $text])"
}

proc ::bbm_charge::deck {header netlist vdd} {
    variable slot
    variable edge
    variable sel_lead
    variable en_delay
    variable moves
    variable sources
    set stop [expr {50 * $slot}]
    set lines [list "* cdac break-before-make charge, four moves a group (written by benches/bbm_charge.tcl)" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "* SUPPLIES AND REFERENCES" \
        "Vdd vdd 0 {vdd}" "Vss vss 0 0" "Vrefp vrefp 0 {vdd}" "Vrefn vrefn 0 0" "Vcm vcm 0 {vdd/2}" "" \
        "* The top plate has its own source, so its current stays out of vcm." \
        "Vtop top 0 {vdd/2}" "" \
        "* CHARGE DELIVERED, 1 V a pC" \
        "* Each source's current charges 1 pF, so the charge is a node voltage that the" \
        "* time-step control keeps accurate. An integral of the branch current over the" \
        "* run's own time points missed the switching spikes by up to 8 %." \
        "Fvcm 0 q_vcm Vcm -1" "Cvcm q_vcm 0 1p" "Rvcm q_vcm 0 1e15" \
        "Fvrefp 0 q_vrefp Vrefp -1" "Cvrefp q_vrefp 0 1p" "Rvrefp q_vrefp 0 1e15" \
        "Fvrefn 0 q_vrefn Vrefn -1" "Cvrefn q_vrefn 0 1p" "Rvrefn q_vrefn 0 1e15" \
        "* meas keeps 7 digits, so the counts start from 0 rather than from the" \
        "* leakage of the operating point times 1e15" \
        ".ic v(q_vcm)=0 v(q_vrefp)=0 v(q_vrefn)=0" "" \
        "* CONTROLS"]
    for {set k 1} {$k <= 12} {incr k} {
        set en {0 0}
        set sel {0 0}
        foreach move $moves level {1 0 1 0} choice {1 1 0 0} {
            set at [expr {[start $k $move] + $en_delay}]
            lappend en [expr {$at - $edge}] [expr {(1 - $level) * $vdd}] $at [expr {$level * $vdd}]
            if {$level} {
                set from [expr {[lindex $sel end] > 0}]
                set at [expr {$at - $en_delay + $sel_lead}]
                lappend sel [expr {$at - $edge}] [expr {$from * $vdd}] $at [expr {$choice * $vdd}]
            }
        }
        lappend lines "Ven$k en$k 0 [pwl $en]" "Vsel$k sel$k 0 [pwl $sel]"
    }
    lappend lines "" "Xdut [join $::cdacbench::ports] cdac" "" ".tran 1n [format %.6g $stop]" "" \
        ".control" "set numdgt=12" "save q_vcm q_vrefp q_vrefn" "run"

    # quiet window
    foreach source $sources {
        lappend lines "meas tran m_base_${source}_start find v(q_$source) at=[format %.6g $slot]" \
            "meas tran m_base_${source}_end find v(q_$source) at=[format %.6g [expr {2 * $slot}]]" \
            "let q_base_$source = (m_base_${source}_end - m_base_${source}_start) * 1e-12" \
            "print q_base_$source"
    }

    # moves
    for {set k 1} {$k <= 12} {incr k} {
        foreach move $moves reference {vrefp vrefp vrefn vrefn} {
            set from [format %.6g [start $k $move]]
            set to [format %.6g [expr {[start $k $move] + $slot}]]
            foreach source [list vcm $reference] name {vcm reference} {
                lappend lines "meas tran m_${name}_${k}_${move}_start find v(q_$source) at=$from" \
                    "meas tran m_${name}_${k}_${move}_end find v(q_$source) at=$to" \
                    "let q_${name}_${k}_$move = (m_${name}_${k}_${move}_end - m_${name}_${k}_${move}_start) * 1e-12" \
                    "print q_${name}_${k}_$move"
            }
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc ::bbm_charge::names {} {
    variable moves
    variable sources
    set names [lmap source $sources {string cat q_base_ $source}]
    for {set k 1} {$k <= 12} {incr k} {
        foreach move $moves {
            lappend names q_vcm_${k}_$move q_reference_${k}_$move
        }
    }
    return $names
}

# Charge of each move less the quiet window of its source.
proc ::bbm_charge::moved {charges} {
    variable moves
    set result [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        foreach move $moves reference {vrefp vrefp vrefn vrefn} {
            foreach name {vcm reference} source [list vcm $reference] {
                dict set result q_${name}_${k}_$move [expr {[dict get $charges q_${name}_${k}_$move] \
                    - [dict get $charges q_base_$source]}]
            }
        }
    }
    return $result
}

# Per group, the worst judged charge over its four moves in Q_LSB a switch,
# and the move that sets it. sums holds the capsum of the netlist: the slice
# nets of each group (one switch each), the unit and the capacitance from
# each group's slices to the nets that vcm holds.
proc ::bbm_charge::figures {charges sums vdd} {
    variable moves
    set unit [dict get $sums unit]
    if {!($unit > 0)} {
        ::cdacbench::fail "the unit has no capacitance"
    }
    set lsb [expr {$unit * $vdd / 2}]
    set charges [moved $charges]
    set figures [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        set switches [dict get $sums nets $k]
        if {!($switches > 0)} {
            ::cdacbench::fail "group $k has no slice net"
        }
        set pushed [expr {[dict get $sums coupling $k] * $vdd / 2}]
        set worst -1.0
        foreach move $moves judged {vcm reference vcm reference} step {1 0 -1 0} {
            set charge [expr {[dict get $charges q_${judged}_${k}_$move] + $step * $pushed}]
            set share [expr {abs($charge) / ($switches * $lsb)}]
            if {$share > $worst} {
                set worst $share
                set where $move
            }
        }
        dict set figures $k [list $worst $where]
    }
    return $figures
}

# Per group and reference, the charge that the reference delivers on the way
# out and the charge that comes back through vcm, with the coupling to held
# slices added back, so the two agree when the return completes. A move that
# carries less than half the group's charge on top did not happen, and the
# run fails, because a group that never moves reads no excess charge.
proc ::bbm_charge::returns {charges sums vdd} {
    set charges [moved $charges]
    set result [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        set pushed [expr {[dict get $sums coupling $k] * $vdd / 2}]
        set least [expr {[dict get $sums groups $k] * $vdd / 4}]
        foreach reference {vrefp vrefn} sign {1 -1} {
            set out [expr {$sign * [dict get $charges q_reference_${k}_to_$reference]}]
            set back [expr {-$sign * [dict get $charges q_vcm_${k}_from_$reference] + $pushed}]
            foreach way {to from} charge [list $out $back] {
                if {!($charge >= $least)} {
                    ::cdacbench::fail [format "group %d moved %.4g fC %s %s, less than half of %.4g fC" \
                        $k [expr {$charge * 1e15}] $way $reference [expr {2 * $least * 1e15}]]
                }
            }
            dict set result $k $reference [list $out $back]
        }
    }
    return $result
}

# The worst of the per-group figures: {figure group move}.
proc ::bbm_charge::worst {figures} {
    set worst {-1.0 {} {}}
    dict for {k figure} $figures {
        lassign $figure share move
        if {$share > [lindex $worst 0]} {
            set worst [list $share $k $move]
        }
    }
    return $worst
}

proc ::bbm_charge::main {} {
    variable sources
    set header [::cdacbench::input header]
    set netlist [::cdacbench::input netlist]
    set folder [::cdacbench::setting dir]
    set vdd [::cdacbench::vdd]

    set sums [::cdacbench::capsum $netlist cdac [::cdacbench::mim_formula $header [::cdacbench::given_kit]]]
    set text [::cdacbench::simulate $folder bbm_charge [deck $header $netlist $vdd]]
    set charges [::cdacbench::printed $text [names]]
    set returns [returns $charges $sums $vdd]
    set figures [figures $charges $sums $vdd]

    puts [format "bbm_qlsb_fc = %.6g" [expr {[dict get $sums unit] * $vdd / 2 * 1e15}]]
    foreach source $sources {
        puts [format "bbm_base_%s_fc = %.6g" $source [expr {[dict get $charges q_base_$source] * 1e15}]]
    }
    dict for {k pair} $returns {
        dict for {reference charges} $pair {
            lassign $charges out back
            puts [format "bbm_g%d_%s_out_fc = %.6g" $k $reference [expr {$out * 1e15}]]
            puts [format "bbm_g%d_%s_back_fc = %.6g" $k $reference [expr {$back * 1e15}]]
            puts [format "bbm_g%d_%s_back_ratio = %.6g" $k $reference [expr {$back / $out}]]
        }
    }

    dict for {k figure} $figures {
        puts [format "bbm_charge_g%d_lsb = %.6g" $k [lindex $figure 0]]
    }
    lassign [worst $figures] share k move
    puts [format "bbm_charge_lsb = %.6g" $share]
    puts stderr "bbm_charge: worst move group $k $move"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::bbm_charge::main} message]} {
        puts stderr "bbm_charge: $message"
        exit 1
    }
}
