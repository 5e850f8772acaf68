# Charge that each move of a group draws through the source it leaves, while
# the top plate is held at vcm.
# Run by signoff as a command bench: tclsh benches/bbm_charge.tcl
#
# A move away from vcm is judged by the charge of the vcm source, and a move
# back to vcm by the charge of the reference it leaves, because the vcm source
# then carries the group's own charge back (about C (Vrefp - Vcm), 100 %).
# With break-before-make intact the judged source carries the gate
# feedthrough of the switch that opens, and any crossover adds the charge
# that flows from one reference to the other.
#
# On the extracted cdac a move away also pushes the coupling of the group's
# bottom plates into the slices that vcm holds: group 1 has 1.37 pF to other
# slices and vcm (most of it to group 2), 1.24 pC at tt, against about
# 0.15 pC of feedthrough. That charge is taken from the netlist's C elements
# (the coupling of ::cdacbench::capsum) and added back before the move is
# judged, so the figure keeps the feedthrough and any crossover.
#
# HAND CALCULATION, one move of a 64-unit slice from vcm to vrefp at tt
# The Vcm gate of cdac_switch is four nfet_01v8_lvt fingers (w 7, l 0.15) and
# one pfet_01v8_lvt finger (w 7, l 0.35). Their cards (nlowvt_model.8 and
# plowvt_model.7 of the continuous models, sw_func_tox_lv_ratio 1 at tt) give
#
#   nfet cgso 2.3929e-10 F/m over Weffcv = 7 - 2 x 0.026 um     1.663 fF a finger
#   pfet cgso 2e-11 F/m over 7 um (dwc 0)                        0.140 fF
#   vcm side, 4 x 1.663 on the n gate, 0.14 on the p gate         6.650 and 0.140 fF
#
# en rises by vdd, so the n gate falls by 1.8 V and the p gate rises by 1.8 V,
# and the vcm source feeds (6.650 - 0.140) fF x 1.8 V = 11.72 fC into the
# vcm-side overlaps. The slice-side overlaps add at most another 6.51 fF x
# 0.54 V = 3.52 fC if the gate conducts up to 0.3 vdd (the stand-in's
# threshold), 15.23 fC in all. Against the slice charge, 64 x 34.445 fF x 0.9 V = 1984 fC, the move
# reads between 0.591 % and 0.768 %. The bias-dependent overlap (cgsl, up to
# 0.16 fF a nfet finger), the fringe (cf) and the channel charge are left out.
# Every slice has the same switch, so a one-unit slice (group 12) reads about
# 64 times more, near 36 %.
#
# The stand-in (tests/cases/cdac_standin.spice) holds these overlaps, scaled
# by slice size, and reads 99.2 fC for group 1 at tt, 12.40 fC a slice or
# 0.625 %. On the extracted cdac at tt group 1 moving to vrefp leaves 162 fC
# on vcm after its 1.24 pC of coupling is added back, 20.2 fC a slice or
# 0.97 %, 1.7 times the vcm-side hand value. Group 12 leaves 16.8 fC, 52 %.
#
source [file join [file dirname [file normalize [info script]]] cdac_bench.tcl]

namespace eval ::bbm_charge {
    variable slot 10e-9        ;# one move
    variable edge 100e-12
    variable sel_lead 0.5e-9   ;# sel settles before en rises
    variable en_delay 1e-9
    variable moves {to_vrefp from_vrefp to_vrefn from_vrefn}
}

# Slot 0 settles, then group k makes its four moves in slots 4k-3 to 4k.
proc ::bbm_charge::start {group move} {
    variable slot
    variable moves
    expr {(4 * ($group - 1) + [lsearch $moves $move] + 1) * $slot}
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
    set stop [expr {49 * $slot}]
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
    set names {}
    for {set k 1} {$k <= 12} {incr k} {
        foreach move $moves {
            lappend names q_vcm_${k}_$move q_reference_${k}_$move
        }
    }
    return $names
}

# Per group, the worst judged charge over its four moves as a percentage of
# C(k) (Vrefp - Vcm), and the move that sets it. coupling holds the
# capacitance from each group's slices to the nets that vcm holds.
proc ::bbm_charge::figures {charges groups coupling vdd} {
    variable moves
    set figures [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        set slice [expr {[dict get $groups $k] * $vdd / 2}]
        if {!($slice > 0)} {
            ::cdacbench::fail "group $k has no capacitance"
        }
        set pushed [expr {[dict get $coupling $k] * $vdd / 2}]
        set worst -1.0
        foreach move $moves judged {vcm reference vcm reference} step {1 0 -1 0} {
            set charge [expr {[dict get $charges q_${judged}_${k}_$move] + $step * $pushed}]
            set share [expr {100 * abs($charge) / $slice}]
            if {$share > $worst} {
                set worst $share
                set where $move
            }
        }
        dict set figures $k [list $worst $where]
    }
    return $figures
}

proc ::bbm_charge::main {} {
    set header [::cdacbench::input header]
    set netlist [::cdacbench::input netlist]
    set folder [::cdacbench::setting dir]
    set vdd [::cdacbench::vdd]

    set sums [::cdacbench::capsum $netlist cdac [::cdacbench::mim_formula $header]]
    set text [::cdacbench::simulate $folder bbm_charge [deck $header $netlist $vdd]]
    set charges [::cdacbench::printed $text [names]]
    set figures [figures $charges [dict get $sums groups] [dict get $sums coupling] $vdd]

    set worst -1.0
    dict for {k figure} $figures {
        lassign $figure share move
        puts [format "bbm_g%d_pct = %.6g" $k $share]
        if {$share > $worst} {
            set worst $share
            set where "group $k $move"
        }
    }
    puts [format "bbm_charge_pct = %.6g" $worst]
    puts stderr "bbm_charge: worst move $where"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::bbm_charge::main} message]} {
        puts stderr "bbm_charge: $message"
        exit 1
    }
}
