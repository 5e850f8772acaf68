package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::switch_ron_sg13g2 {
    variable root $::root
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.tech]
    variable rundir [file join $root build tests switch_ron_sg13g2]
    variable tolerance 1.45    ;# simulated over hand, either way
    variable simulated {}
}

# HAND CALCULATION
# The vrefn path is one sg13_lv_nmos finger of w 6 um and l 0.13 um at tt,
# 27 C, vgs = 1.2 V and vds = 10 mV. It is a first-order estimate from the
# card of the PSP model (sg13g2_moslv_parm.lib with the tt factors of
# cornerMOSlv.lib): a linear-region channel with the card's gain factor, its
# field and Coulomb mobility reduction and its series resistance. The
# threshold is the model's own, as ngspice reports it at that bias (vth
# 0.432 V), so vgs - vth stands for the inversion charge. The test takes the
# finger count and size from the schematic and runs the same steps.
#
#   Leff = l - 2 lap (29.42 nm)                                 0.07115 um
#   Weff = w - 2 wot (-10 nm)                                   6.020 um
#   pocket factor 1 + fbet1 lp1/Leff + fbet2 lp2/Leff, each
#     times (1 - exp(-Leff/lp)), fbet1 and lp1 width-scaled    1.304
#   betn = uo Weff / (pocket Leff) (1 + width terms), uo 0.04558
#                                                               2.967 m2/Vs
#   Cox = 3.9 eps0 / toxo (2.2404 nm)                           15.41 mF/m2
#   beta = betn Cox                                             45.73 mA/V2
#   gamma = sqrt(2 q eps_si neff) / Cox, neff 1.452e23 m-3      0.142 V^0.5
#   qb = gamma sqrt(2 phib + dphib), 0.853 V                    0.131 V
#   qi = vgs - vth                                              0.768 V
#   Eeff = 1e-8 Cox/eps_si (qb + qi/2)                          0.767 MV/cm
#   field term (mue Eeff)^themu, mue 0.782, themu 1.799         0.399
#   Coulomb term cs (qb/(qb + qi))^thecs, cs 2.916, thecs 1.182 0.300
#   Rch = (1 + field + Coulomb) / (beta qi)                     48.4 ohm
#   Rs = 2 rsw1 (130 x 0.72 ohm um) / Weff / (1 + rsg qi)       29.4 ohm
#   one finger                                                  77.8 ohm
#
# ngspice gives 103.1 ohm for the same path (schematic, tt), so the hand
# value is 25 % low. Run with rsw1 set to zero the model gives 72.6 ohm, so
# the series part agrees (29.4 against 30.5 ohm) and the channel part is a
# third low. Half or twice the width would read 158 or 39 ohm by hand, both
# outside the tolerance of 1.45.

namespace eval ::switch_ron_sg13g2 {
    # global PSP parameters of sg13g2_lv_nmos_psp, tt factors applied
    variable card {
        lap 2.9423e-08 wot -1e-08 uo 0.045582 toxo 2.2404e-09 epsroxo 3.9
        fbet1 12.168 fbet1w 0.38931 lp1 5.1674e-09 lp1w -0.1544
        fbet2 -2.302 lp2 1.9441e-08 betw1 -0.020925 betw2 0.0087681 wbet 5.9171e-08
        mueo 0.77874 muew 0.030943 themuo 2.0546 cso 0.3164 csl 0.12341 cslexp 1.1398
        csw 0.19805 cslw -0.00044184 thecso 1.1822 rsw1 130.0 rsgo 0.074518
    }
    variable tt {muew 0.85 themuo 0.8757 rsw1 0.72 toxo 1.0}
    # effective doping and potential of the bulk for the body charge
    variable neff 1.45159e23
    variable phib 0.8524
}

proc ::switch_ron_sg13g2::value {name} {
    variable card
    variable tt
    set value [dict get $card $name]
    if {[dict exists $tt $name]} {
        set value [expr {$value * [dict get $tt $name]}]
    }
    return $value
}

# one finger, width and length in um, vth in V
proc ::switch_ron_sg13g2::hand {width length vth} {
    variable neff
    variable phib
    foreach name {lap wot uo toxo epsroxo fbet1 fbet1w lp1 lp1w fbet2 lp2 betw1 betw2 wbet
            mueo muew themuo cso csl cslexp csw cslw thecso rsw1 rsgo} {
        set $name [value $name]
    }
    set eps0 8.8541878128e-12
    set eps_si [expr {11.7 * $eps0}]
    set charge 1.602176634e-19
    set vgs 1.2

    # GEOMETRY AND GAIN
    set leff [expr {$length * 1e-6 - 2 * $lap}]
    set weff [expr {$width * 1e-6 - 2 * $wot}]
    set inverse_l [expr {1e-6 / $leff}]
    set inverse_w [expr {1e-6 / $weff}]
    set fbet1e [expr {$fbet1 * (1 + $fbet1w * $inverse_w)}]
    set lp1e [expr {$lp1 * max(1 + $lp1w * $inverse_w, 1e-3)}]
    set pocket [expr {1 + $fbet1e * $lp1e / $leff * (1 - exp(-$leff / $lp1e))
        + $fbet2 * $lp2 / $leff * (1 - exp(-$leff / $lp2))}]
    set widthterms [expr {1 + $betw1 * $inverse_w + $betw2 * $inverse_w * log(1 + $weff / $wbet)}]
    set betn [expr {$uo * $weff / ($pocket * $leff) * $widthterms}]
    set cox [expr {$epsroxo * $eps0 / $toxo}]
    set beta [expr {$betn * $cox}]

    # CHARGES AND MOBILITY
    set gamma [expr {sqrt(2 * $charge * $eps_si * $neff) / $cox}]
    set qb [expr {$gamma * sqrt($phib)}]
    set qi [expr {$vgs - $vth}]
    set field [expr {1e-8 * $cox / $eps_si * ($qb + 0.5 * $qi)}]
    set mue [expr {$mueo * (1 + $muew * $inverse_w)}]
    set cs [expr {($cso + $csl * pow($inverse_l, $cslexp)) * (1 + $csw * $inverse_w)
        * (1 + $cslw * $inverse_l * $inverse_w)}]
    set field_term [expr {pow($mue * $field, $themuo)}]
    set coulomb [expr {$cs * pow($qb / ($qb + $qi), $thecso)}]

    # RESISTANCES
    set channel [expr {(1 + $field_term + $coulomb) / ($beta * $qi)}]
    set series [expr {2 * $rsw1 * $inverse_w / (1 + $rsgo * $qi)}]
    return [dict create leff $leff weff $weff pocket $pocket betn $betn cox $cox beta $beta \
        qb $qb qi $qi field $field field_term $field_term coulomb $coulomb \
        channel $channel series $series finger [expr {$channel + $series}]]
}

proc ::switch_ron_sg13g2::agrees {simulated hand} {
    variable tolerance
    set ratio [expr {$simulated / $hand}]
    expr {$ratio <= $tolerance && $ratio >= 1.0 / $tolerance}
}

# The card's text in the kit, one "name = value" a pair
proc ::switch_ron_sg13g2::pdk_card {} {
    variable kit
    set file [open [file join $kit ngspice models sg13g2_moslv_parm.lib]]
    set text [read $file]
    close $file
    set start [string first ".model sg13g2_lv_nmos_psp " $text]
    if {$start < 0} {
        error "no card sg13g2_lv_nmos_psp in the kit"
    }
    set end [string first ".model" $text [expr {$start + 1}]]
    set values [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\S+)} [string range $text $start $end]] {
        dict set values [string tolower $key] [string trim $value ']
    }
    return $values
}

# The tt factors of cornerMOSlv.lib
proc ::switch_ron_sg13g2::pdk_tt {} {
    variable kit
    set file [open [file join $kit ngspice models cornerMOSlv.lib]]
    set text [read $file]
    close $file
    set start [string first ".LIB mos_tt" $text]
    if {$start < 0} {
        error "no section mos_tt in cornerMOSlv.lib"
    }
    set section [string range $text $start [string first ".ENDL" $text $start]]
    set values [dict create]
    foreach {- key value} [regexp -all -inline {sg13g2_lv_nmos_(\w+)\s*=\s*(\S+)} $section] {
        dict set values $key $value
    }
    return $values
}

# Fingers between out and vrefn in the schematic, as {count width length}
proc ::switch_ron_sg13g2::vrefn_fingers {} {
    variable root
    set file [open [file join $root cells ihp-sg13g2 cdac_switch.spice]]
    set text [read $file]
    close $file
    set sizes {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+(out\s+\S+\s+vrefn|vrefn\s+\S+\s+out)\s+\S+\s+(\S+)\s+(.*)$} $line -> - device rest]} {
            if {$device ne "sg13_lv_nmos"} {
                error "vrefn path holds $device"
            }
            if {![regexp {(?:^|\s)w=([0-9.]+)u(?:\s|$)} $rest -> width]
                    || ![regexp {(?:^|\s)l=([0-9.]+)u(?:\s|$)} $rest -> length]} {
                error "vrefn finger without w or l in um: $line"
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

# Figures printed as "name = number", each exactly once
proc ::switch_ron_sg13g2::figures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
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

# The bench on the schematic at tt, with the threshold of the first vrefn finger
proc ::switch_ron_sg13g2::simulate {} {
    variable simulated
    variable rundir
    variable kit
    variable root
    if {[dict size $simulated] > 0} {
        return $simulated
    }
    set handle [open [file join $root benches switch_ron.sp]]
    set bench [read $handle]
    close $handle
    set body [join [lrange [split $bench \n] 1 end] \n]
    if {[string first "\n.endc" $body] < 0} {
        error "benches/switch_ron.sp has no .control section"
    }
    set probe "let vth_vrefn = @n.xrefn.xsn1.nsg13_lv_nmos\[vth\]\necho \"vth_vrefn_v = \$&vth_vrefn\"\n.endc"
    set body [string map [list "\n.endc" "\n$probe"] $body]
    set models [file join $kit ngspice models]
    set lines [list \
        "* switch_ron bench at tt with the schematic" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".include [file join $root cells ihp-sg13g2 cdac_switch.spice]" \
        ".param vdd=1.2" ".option klu" ".temp 27" "" $body]

    file mkdir $rundir
    set deck [open [file join $rundir run.sp] w]
    puts $deck [join $lines \n]
    close $deck
    set init [open [file join $rundir .spiceinit] w]
    puts $init "set ng_nomodcheck\nosdi [file join $kit ngspice osdi psp103.osdi]"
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
    set simulated [figures $output {ron_vrefn_ohm vth_vrefn_v}]
    return $simulated
}

# Hand value for the schematic's fingers, with the width scaled
proc ::switch_ron_sg13g2::hand_path {{scale 1.0}} {
    lassign [vrefn_fingers] count width length
    set vth [dict get [simulate] vth_vrefn_v]
    expr {[dict get [hand [expr {$width * $scale}] $length $vth] finger] / $count}
}

# CARD
test switch_ron_sg13g2-card {the kit's card and tt factors hold the numbers of the hand calculation} {
    set pdk [::switch_ron_sg13g2::pdk_card]
    set tt [::switch_ron_sg13g2::pdk_tt]
    set wrong {}
    dict for {key value} $::switch_ron_sg13g2::card {
        if {![dict exists $pdk $key]} {
            lappend wrong "$key missing"
            continue
        }
        # a value may be written as number*sg13g2_lv_nmos_key, a tt factor
        set text [dict get $pdk $key]
        if {[regexp {^([-+0-9.eE]+)\*sg13g2_lv_nmos_(\w+)\s*$} $text -> number factor]} {
            set text $number
            if {![dict exists $::switch_ron_sg13g2::tt $factor]
                    || [dict get $tt $factor] != [dict get $::switch_ron_sg13g2::tt $factor]} {
                lappend wrong "$key tt factor $factor"
            }
        }
        if {![string is double -strict $text] || abs($text - $value) > 1e-9 * abs($value)} {
            lappend wrong "$key $text != $value"
        }
    }
    set wrong
} {}

test switch_ron_sg13g2-hand {the hand steps give the numbers of the comment} {
    set hand [::switch_ron_sg13g2::hand 6 0.13 0.431978]
    lmap key {pocket betn beta channel series finger} {format %.4g [dict get $hand $key]}
} {1.304 2.967 0.04573 48.37 29.41 77.78}

# HAND AGAINST NGSPICE
test switch_ron_sg13g2-vrefn {the bench's vrefn figure on the schematic is within the tolerance of the hand value} {
    ::switch_ron_sg13g2::agrees [dict get [::switch_ron_sg13g2::simulate] ron_vrefn_ohm] [::switch_ron_sg13g2::hand_path]
} 1

test switch_ron_sg13g2-half-width {the hand value for half the width fails the same comparison} {
    ::switch_ron_sg13g2::agrees [dict get [::switch_ron_sg13g2::simulate] ron_vrefn_ohm] [::switch_ron_sg13g2::hand_path 0.5]
} 0

test switch_ron_sg13g2-double-width {the hand value for twice the width fails the same comparison} {
    ::switch_ron_sg13g2::agrees [dict get [::switch_ron_sg13g2::simulate] ron_vrefn_ohm] [::switch_ron_sg13g2::hand_path 2.0]
} 0

test switch_ron_sg13g2-tolerance-edges {a ratio just inside the tolerance passes and one just past it fails, both ways} {
    set t $::switch_ron_sg13g2::tolerance
    list [::switch_ron_sg13g2::agrees [expr {$t * 0.999}] 1.0] [::switch_ron_sg13g2::agrees [expr {$t * 1.001}] 1.0] \
        [::switch_ron_sg13g2::agrees 1.0 [expr {$t * 0.999}]] [::switch_ron_sg13g2::agrees 1.0 [expr {$t * 1.001}]]
} {1 0 1 0}

# PARSE
test switch_ron_sg13g2-parse-missing {an output without the threshold fails} -body {
    ::switch_ron_sg13g2::figures "ron_vrefn_ohm = 103.1\n" {ron_vrefn_ohm vth_vrefn_v}
} -returnCodes error -result {figure vth_vrefn_v missing from the ngspice output}

test switch_ron_sg13g2-parse-garbled {a garbled figure fails} -body {
    ::switch_ron_sg13g2::figures "ron_vrefn_ohm = 103.1x\nvth_vrefn_v = 0.43\n" {ron_vrefn_ohm vth_vrefn_v}
} -returnCodes error -result {figure ron_vrefn_ohm is not a finite number: '103.1x'}

test switch_ron_sg13g2-parse-twice {a figure printed twice fails} -body {
    ::switch_ron_sg13g2::figures "vth_vrefn_v = 0.43\nvth_vrefn_v = 0.44\nron_vrefn_ohm = 1\n" {ron_vrefn_ohm vth_vrefn_v}
} -returnCodes error -result {figure vth_vrefn_v printed twice}

file delete -force $::switch_ron_sg13g2::rundir
cleanupTests
