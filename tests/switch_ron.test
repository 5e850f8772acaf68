package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::switch_ron {
    variable root $::root
    variable models [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined]
    variable rundir [file join $root build tests switch_ron]
    variable tolerance 0.10    ;# relative, simulated against hand value
    variable simulated {}
}

# HAND CALCULATION
# The vrefn path is worked below for two nfet_01v8 fingers of w 1.5 um and
# l 0.15 um in parallel, at tt, 27 C, vgs = 1.8 V and vds = 10 mV. The test
# takes the finger count and size from the schematic and runs the same steps.
# The card is nshort_model.32 of the sky130A continuous models (l 0.15 to
# 0.18 um, w 1 to 3 um). It is binned in metres (binunit 2), P = P0 + PL/Leff
# + PW/Weff + PP/(Leff Weff), and its tnom is 30 C. sw_polycd, sw_activecd and
# the nfet_01v8 sw_vth0 are 0 in the tt parameter set.
#
#   Leff = 0.15 - 2 lint (0.011932)                             0.126136 um
#   Weff = 1.5 - 2 wint (0.021859)                              1.456282 um
#   vth0, binned                                                0.4561 V
#   phi = 0.4 + Vt ln(ndep/ni) at tnom, ndep 1.7e17 cm-3        0.8188 V
#   k1 (sqrt(1 + lpe0/Leff) - 1) sqrt(phi), k1 0.9071,
#     lpe0 0.10325 um                                           0.2861 V
#   k3 toxe phi / Weff, k3 2, toxe 4.148 nm                     0.0047 V
#   kt1 (T/tnom - 1), kt1 binned -0.2362                        0.0023 V
#   Vth                                                         0.7492 V
#   Vgs - Vth                                                   1.0508 V
#   u0 binned 0.026308 m2/Vs, times (T/tnom)^ute, ute -1.3190   0.026655 m2/Vs
#   Eeff = (Vgs - Vth + 2 Vth)/toxe                             6.146e8 V/m
#   mu_eff = u0 / (1 + ua Eeff + ub Eeff^2),
#     ua binned -1.1782e-9, ub binned 1.8777e-18                0.027058 m2/Vs
#   Cox = 3.9 eps0 / toxe                                       8.325e-3 F/m2
#   Coxeff, Cox in series with the inversion charge centroid
#     1.9 nm / (1 + ((Vgs - Vth + 4 k1 sqrt(phi))/(2e8 toxe))^0.7)
#     under 11.7 eps0                                           8.032e-3 F/m2
#   Rch = Leff / (Weff mu_eff Coxeff (Vgs - Vth))               379.3 ohm
#   Rds = rdsw / (1 + prwg (Vgs - Vth)) / Weff,
#     rdsw 65.968 ohm um, prwg 0.021507                         44.3 ohm
#   Rsd = 2 rsh nrs, rsh = 89.1/w + 443.5 = 502.9 ohm/sq,
#     nrs = 0.14/w = 0.0933                                     93.9 ohm
#   one finger, Rch + Rds + Rsd                                 517.5 ohm
#   two fingers                                                 258.7 ohm
#
# ngspice gives 265.6 ohm for the same path, 2.6 % above.
#
# The binned vth0 alone is 0.30 V below the threshold, because the lpe0 term
# is large at this length. Leaving it out puts the hand value 20 % low.

namespace eval ::switch_ron {
    # card values for the bin, also compared with the PDK below
    variable card {
        lmin 1.5e-7 lmax 1.8e-7 wmin 1e-6 wmax 3e-6 binunit 2 mobmod 0
        toxe 4.148e-9 epsrox 3.9 ndep 1.7e17 phin 0 tnom 30
        k1 0.90707349 k3 2 k3b 0.54 w0 0 lpe0 1.0325e-7
        rdsw 65.968 rdswmin 0 prwg 0.021507 prwb 0 wr 1 ute -1.3190432
        vth0 0.759048887425729 lvth0 -4.230100381211201e-8
        wvth0 -1.6256345045912e-7 pvth0 2.646483369508436e-14
        u0 0.041098529733864 lu0 -1.860894229335405e-9
        wu0 -1.430479191079305e-8 pu0 1.797431358823641e-15
        ua -1.228006274061534e-9 lua 6.1425508497389e-18
        wua 4.723924745508983e-17 pua -5.762266137783807e-24
        ub 3.523075930692824e-18 lub -1.985081737971401e-25
        wub -1.145501098600934e-24 pub 1.313396177930725e-31
        kt1 -0.215534954549333 lkt1 -6.27779066888529e-9
        wkt1 -1.047286118636677e-7 pkt1 1.855891955419355e-14
    }
    variable lint 1.1932e-8
    variable wint 2.1859e-8
}

proc ::switch_ron::binned {name leff weff} {
    variable card
    set p [dict get $card $name]
    foreach {prefix scale} [list l [expr {1.0 / $leff}] w [expr {1.0 / $weff}] \
            p [expr {1.0 / ($leff * $weff)}]] {
        if {[dict exists $card $prefix$name]} {
            set p [expr {$p + [dict get $card $prefix$name] * $scale}]
        }
    }
    return $p
}

# one finger, width and length in um
proc ::switch_ron::hand {width length} {
    variable card
    variable lint
    variable wint
    set c $card
    set vgs 1.8
    set celsius 27.0
    set leff [expr {$length * 1e-6 - 2 * $lint}]
    set weff [expr {$width * 1e-6 - 2 * $wint}]
    set kelvin [expr {$celsius + 273.15}]
    set tnom [expr {[dict get $c tnom] + 273.15}]
    set eps0 8.8541878128e-12
    set toxe [dict get $c toxe]
    set k1 [dict get $c k1]

    # THRESHOLD
    set vt0 [expr {8.617333262e-5 * $tnom}]
    set eg0 [expr {1.16 - 7.02e-4 * $tnom * $tnom / ($tnom + 1108.0)}]
    set ni [expr {1.45e10 * pow($tnom / 300.15, 1.5) * exp(21.5565981 - $eg0 / (2 * $vt0))}]
    set phi [expr {0.4 + [dict get $c phin] + $vt0 * log([dict get $c ndep] / $ni)}]
    set lpe0_term [expr {$k1 * (sqrt(1 + [dict get $c lpe0] / $leff) - 1) * sqrt($phi)}]
    set k3_term [expr {[dict get $c k3] * $toxe * $phi / ($weff + [dict get $c w0])}]
    set temp_term [expr {[binned kt1 $leff $weff] * ($kelvin / $tnom - 1)}]
    set vth [expr {[binned vth0 $leff $weff] + $lpe0_term + $k3_term + $temp_term}]
    set vgst [expr {$vgs - $vth}]

    # MOBILITY AND OXIDE
    set u0 [expr {[binned u0 $leff $weff] * pow($kelvin / $tnom, [dict get $c ute])}]
    set field [expr {($vgst + 2 * $vth) / $toxe}]
    set mobility [expr {$u0 / (1 + [binned ua $leff $weff] * $field
        + [binned ub $leff $weff] * $field * $field)}]
    set cox [expr {[dict get $c epsrox] * $eps0 / $toxe}]
    set centroid [expr {1.9e-9 / (1 + pow(($vgst + 4 * $k1 * sqrt($phi)) / (2e8 * $toxe), 0.7))}]
    set coxeff [expr {11.7 * $eps0 * $cox / (11.7 * $eps0 + $cox * $centroid)}]

    # RESISTANCES
    set channel [expr {$leff / ($weff * $mobility * $coxeff * $vgst)}]
    set rds [expr {[dict get $c rdsw] / (1 + [dict get $c prwg] * $vgst) / pow($weff * 1e6, [dict get $c wr])}]
    set rsd [expr {2 * (89.1 / $width + 443.5) * 0.14 / $width}]
    set finger [expr {$channel + $rds + $rsd}]

    return [dict create leff $leff weff $weff phi $phi vth $vth vgst $vgst u0 $u0 \
        mobility $mobility cox $cox coxeff $coxeff channel $channel rds $rds rsd $rsd \
        finger $finger]
}

proc ::switch_ron::agrees {simulated hand} {
    variable tolerance
    expr {abs($simulated / $hand - 1) <= $tolerance}
}

# NGSPICE OUTPUT
proc ::switch_ron::figures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "figure $name printed twice"
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "figure $name is not a finite number: '$value'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "figure $name missing from the ngspice output"
        }
    }
    return $values
}

# Fingers between out and vrefn in the schematic, as {count width length}
proc ::switch_ron::vrefn_fingers {} {
    variable root
    set file [open [file join $root cells sky130A cdac_switch.spice]]
    set text [read $file]
    close $file
    set sizes {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+(out\s+\S+\s+vrefn|vrefn\s+\S+\s+out)\s+\S+\s+(\S+)\s+(.*)$} $line -> - device rest]} {
            if {$device ne "sky130_fd_pr__nfet_01v8"} {
                error "vrefn path holds $device"
            }
            if {![regexp {(?:^|\s)w=(\S+)} $rest -> width] || ![regexp {(?:^|\s)l=(\S+)} $rest -> length]} {
                error "vrefn finger without w or l: $line"
            }
            lappend sizes [list $width $length]
        }
    }
    if {[llength $sizes] == 0} {
        error "no vrefn fingers in the schematic"
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "vrefn fingers are not all alike: $sizes"
    }
    return [list [llength $sizes] {*}[lindex $sizes 0]]
}

# The vrefn path of the schematic and a pfet path of the same fingers, at tt.
proc ::switch_ron::simulate {} {
    variable simulated
    variable rundir
    variable models
    variable root
    if {[dict size $simulated] > 0} {
        return $simulated
    }
    lassign [vrefn_fingers] count width length

    # the bench itself, with the models and parameters that signoff supplies
    set handle [open [file join $root benches switch_ron.sp]]
    set bench [read $handle]
    close $handle
    set body [join [lrange [split $bench \n] 1 end] \n]
    if {[string first "\n.control" $body] < 0 || [string first "\n.endc" $body] < 0} {
        error "benches/switch_ron.sp has no .control section"
    }

    # pfet fingers of the vrefn size, for the swapped-device case
    set extra {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend extra "xpfet$i out_pfet 0 vdd vdd sky130_fd_pr__pfet_01v8 w=$width l=$length"
    }
    lappend extra "vout_pfet out_pfet 0 1.79" ""
    set body [string map [list "\n.control" "\n[join $extra \n]\n.control" \
        "\n.endc" "\nlet ron_pfet = 0.01/abs(i(vout_pfet))\necho \"ron_pfet_ohm = \$&ron_pfet\"\n.endc"] $body]
    set lines [list \
        "* switch_ron bench at tt with the schematic" \
        ".lib [file join $models sky130.lib.spice] tt" \
        ".include [file join $root cells sky130A cdac_switch.spice]" \
        ".param vdd=1.8" ".option klu" ".temp 27" "" $body]

    file mkdir $rundir
    set deck [open [file join $rundir run.sp] w]
    puts $deck [join $lines \n]
    close $deck
    set init [open [file join $rundir .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck"
    close $init

    set here [pwd]
    cd $rundir
    try {
        set status [catch {exec ngspice -b run.sp 2>@1} output]
    } finally {
        cd $here
    }
    set log [open [file join $rundir run.log] w]
    puts $log $output
    close $log
    if {$status} {
        error "ngspice failed in $rundir: [lindex [split $output \n] end]"
    }
    set simulated [figures $output {ron_vrefn_ohm ron_pfet_ohm}]
    return $simulated
}

# Hand value for the schematic's fingers, with the width scaled
proc ::switch_ron::hand_path {{scale 1.0}} {
    variable card
    lassign [vrefn_fingers] count width length
    set weff [expr {$width * 1e-6}]
    set leff [expr {$length * 1e-6}]
    if {$leff < [dict get $card lmin] || $leff >= [dict get $card lmax]
            || $weff < [dict get $card wmin] || $weff >= [dict get $card wmax]} {
        error "vrefn finger w=$width l=$length lies outside the bin of the hand calculation"
    }
    expr {[dict get [hand [expr {$width * $scale}] $length] finger] / $count}
}

proc ::switch_ron::compare {simulated hand} {
    set ratio [expr {$simulated / $hand}]
    if {[agrees $simulated $hand]} {
        return within
    }
    return [format "ngspice %.1f ohm against hand %.1f ohm, ratio %.3f" $simulated $hand $ratio]
}

# Reads the card from the PDK, continuation lines only, braces kept as text.
proc ::switch_ron::pdk_card {name} {
    variable models
    set file [open [file join $models continuous models_fet.spice]]
    set text [read $file]
    close $file
    set start [string first ".model $name " $text]
    if {$start < 0} {
        error "no card $name in the PDK"
    }
    set values [dict create]
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {![string match +* $line]} {
            break
        }
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $line] {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

# BIN CARD
test switch_ron-card {the PDK card of the bin holds the numbers of the hand calculation} {
    set pdk [::switch_ron::pdk_card nshort_model.32]
    set wrong {}
    dict for {key value} $::switch_ron::card {
        if {![dict exists $pdk $key]} {
            lappend wrong "$key missing"
        } elseif {abs([dict get $pdk $key] - $value) > 1e-9 * abs($value)} {
            lappend wrong "$key [dict get $pdk $key] != $value"
        }
    }
    foreach {key value} [list lint "{$::switch_ron::lint-sw_polycd}" wint "{$::switch_ron::wint+sw_activecd}" \
            rsh {{swx_nrds}}] {
        set pdk_value [dict get $pdk $key]
        if {![string equal -nocase $pdk_value $value]} {
            lappend wrong "$key $pdk_value != $value"
        }
    }
    set wrong
} {}

test switch_ron-card-instance {the subcircuit sets rsh and nrs, and tt leaves the shifts at 0} {
    set file [open [file join $::switch_ron::models continuous models_fet.spice]]
    set text [read $file]
    close $file
    set subckt [string range $text [string first ".subckt  sky130_fd_pr__nfet_01v8  " $text] end]
    set subckt [string range $subckt 0 [string first ".model" $subckt]]
    set file [open [file join $::switch_ron::models continuous parameters_fet_tt.spice]]
    set tt [read $file]
    close $file
    list [string match "*nrs = {0.14/w}*" $subckt] \
        [string match "*swx_nrds = {89.1\*nf/w+443.5}*" $subckt] \
        [regexp {\nMsky130_fd_pr__nfet_01v8 +d g s b nshort_model } $subckt] \
        [regexp {\n\.param sw_vth0_sky130_fd_pr__nfet_01v8 = \{0\.0\+corner_factor\*0\.0\}\n} $tt] \
        [regexp {\n\.param sw_polycd = \{0\.0\+corner_factor\*0\.0\} \+ process_mc_factor\*MC_PR_SWITCH} $tt] \
        [regexp {\n\.param sw_activecd = \{0\.0\+corner_factor\*0\.0\} \+ process_mc_factor\*MC_PR_SWITCH} $tt]
} {1 1 1 1 1 1}

# HAND AGAINST NGSPICE
# The tolerance is 10 %. Half the width doubles Ron, and a pfet of the same
# fingers is more than twice as resistive, so both fall outside.
test switch_ron-vrefn {the bench's vrefn figure on the schematic is within 10 % of the hand value} {
    ::switch_ron::compare [dict get [::switch_ron::simulate] ron_vrefn_ohm] [::switch_ron::hand_path]
} within

# The half-width value keeps the card of the full width.
test switch_ron-vrefn-half-width {the hand value for half the width fails the same comparison} {
    ::switch_ron::agrees [dict get [::switch_ron::simulate] ron_vrefn_ohm] [::switch_ron::hand_path 0.5]
} 0

test switch_ron-vrefn-pfet {pfet fingers of the same size fail the comparison} {
    ::switch_ron::agrees [dict get [::switch_ron::simulate] ron_pfet_ohm] [::switch_ron::hand_path]
} 0

# PARSE
test switch_ron-parse {a clean output gives every figure} {
    ::switch_ron::figures "No. of Data Rows : 1\nron_vrefn_ohm = 265.556\nstep1_loop_ohm = 61.9733\n" \
        {ron_vrefn_ohm step1_loop_ohm}
} {ron_vrefn_ohm 265.556 step1_loop_ohm 61.9733}

test switch_ron-parse-garbled-string {a garbled number is refused} -body {
    ::switch_ron::figures "ron_vrefn_ohm = 2.6s5e+02\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm is not a finite number: '2.6s5e+02'}

test switch_ron-parse-nan {nan is refused} -body {
    ::switch_ron::figures "ron_vrefn_ohm = nan\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm is not a finite number: 'nan'}

test switch_ron-parse-garbled-log {a figure line cut by another message is missing} -body {
    set file [open [file join $root tests cases switch_ron_garbled.txt]]
    set text [read $file]
    close $file
    ::switch_ron::figures $text {ron_vrefp_ohm ron_vrefn_ohm ron_vcm_ohm step1_loop_ohm}
} -returnCodes error -result {figure ron_vrefn_ohm missing from the ngspice output}

test switch_ron-parse-aborted {an aborted run gives no figures} -body {
    set file [open [file join $root tests cases switch_ron_aborted.txt]]
    set text [read $file]
    close $file
    ::switch_ron::figures $text {ron_vrefp_ohm ron_vrefn_ohm ron_vcm_ohm step1_loop_ohm}
} -returnCodes error -result {figure ron_vrefp_ohm missing from the ngspice output}

test switch_ron-parse-empty {an empty output gives no figures} -body {
    ::switch_ron::figures "" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm missing from the ngspice output}

test switch_ron-parse-twice {a run whose figures are printed twice is refused} -body {
    set file [open [file join $root tests cases switch_ron_twice.txt]]
    set text [read $file]
    close $file
    ::switch_ron::figures $text {ron_vrefp_ohm ron_vrefn_ohm ron_vcm_ohm step1_loop_ohm}
} -returnCodes error -result {figure ron_vrefp_ohm printed twice}

test switch_ron-parse-twice-equal {a figure printed twice with the same value is refused} -body {
    ::switch_ron::figures "ron_vrefn_ohm = 265.556\nron_vrefn_ohm = 265.556\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm printed twice}

test switch_ron-parse-twice-orders {a figure printed twice with unequal values is refused in both orders} -body {
    lmap pair {{265.556 286.1} {286.1 265.556}} {
        lassign $pair first second
        catch {::switch_ron::figures "ron_vrefn_ohm = $first\nron_vrefn_ohm = $second\n" ron_vrefn_ohm} message
        set message
    }
} -result {{figure ron_vrefn_ohm printed twice} {figure ron_vrefn_ohm printed twice}}

test switch_ron-parse-other-twice {a figure not asked for may be printed twice} -body {
    ::switch_ron::figures "ron_vcm_ohm = 151.079\nron_vrefn_ohm = 265.556\nron_vcm_ohm = 151.079\n" ron_vrefn_ohm
} -result {ron_vrefn_ohm 265.556}

test switch_ron-parse-inf {an infinite figure is refused} -body {
    ::switch_ron::figures "ron_vrefn_ohm = inf\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm is not a finite number: 'inf'}

test switch_ron-parse-overflow {a figure past the largest double is refused} -body {
    ::switch_ron::figures "ron_vrefn_ohm = 1e309\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm is not a finite number: '1e309'}

test switch_ron-parse-large {a figure just inside the largest double is read} -body {
    ::switch_ron::figures "ron_vrefn_ohm = 1.7e308\n" ron_vrefn_ohm
} -result {ron_vrefn_ohm 1.7e308}

test switch_ron-parse-unit {a figure with text after its value is missing} -body {
    ::switch_ron::figures "ron_vrefn_ohm = 265.556 ohm\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm missing from the ngspice output}

test switch_ron-parse-empty-value {a figure without a value is missing} -body {
    ::switch_ron::figures "ron_vrefn_ohm = \n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm missing from the ngspice output}

test switch_ron-parse-prefix {names that only contain a figure's name are not taken for it} -body {
    ::switch_ron::figures "xron_vrefn_ohm = 1\nron_vrefn_ohm2 = 2\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm missing from the ngspice output}

test switch_ron-parse-inside-line {a figure after other text on its line is not taken} -body {
    ::switch_ron::figures "Warning: ron_vrefn_ohm = 265.556\n" ron_vrefn_ohm
} -returnCodes error -result {figure ron_vrefn_ohm missing from the ngspice output}

test switch_ron-parse-second-missing {the second of two figures missing is named} -body {
    ::switch_ron::figures "ron_vrefp_ohm = 344.707\n" {ron_vrefp_ohm ron_vrefn_ohm}
} -returnCodes error -result {figure ron_vrefn_ohm missing from the ngspice output}

# The run folder is kept for a failed run only.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::switch_ron::rundir
}

cleanupTests
