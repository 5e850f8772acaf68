set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
draw::cell cdac_switch

# DEVICES in row order: name type source gate drain w l fingers
set nmos {
    XSN  nfet     vrefn ng    out   2.5  0.15 2
    XDN1 nfet     vss   en    d1    0.65 0.15 1
    XDN2 nfet     vss   d1    en_d  0.65 0.15 1
    XAN1 nfet     na    en    ref_b 2.0  0.15 1
    XAN2 nfet     vss   en_d  na    2.0  0.15 1
    XRN1 nfet     vss   ref_b ref   2.0  0.15 1
    XON1 nfet     vss   en    tg_on 1.5  0.15 1
    XON2 nfet     vss   en_d  tg_on 1.5  0.15 1
    XTN1 nfet     vss   tg_on tg_pg 2.0  0.15 1
    XTN2 nfet     vss   tg_pg tg_ng 3.0  0.15 1
    XPN1 nfet     np    ref   pg    3.0  0.15 1
    XPN2 nfet     vss   sel   np    3.0  0.15 1
    XNN1 nfet     vss   ref_b ng    1.5  0.15 1
    XNN2 nfet     vss   sel   ng    1.5  0.15 1
    XGN  nfet_lvt vcm   tg_ng out   5.0  0.15 6
}
set pmos {
    XGP  pfet_lvt vcm   tg_pg out   5.0  0.35 4
    XSP  pfet     vrefp pg    out   5.0  0.15 4
    XDP1 pfet     vdd   en    d1    1.3  0.15 1
    XDP2 pfet     vdd   d1    en_d  1.3  0.15 1
    XAP1 pfet     vdd   en    ref_b 2.0  0.15 1
    XAP2 pfet     vdd   en_d  ref_b 2.0  0.15 1
    XRP1 pfet     vdd   ref_b ref   4.0  0.15 1
    XOP1 pfet     vdd   en    no    5.0  0.15 1
    XOP2 pfet     no    en_d  tg_on 5.0  0.15 1
    XTP1 pfet     vdd   tg_on tg_pg 4.0  0.15 1
    XTP2 pfet     vdd   tg_pg tg_ng 5.0  0.15 1
    XPP1 pfet     vdd   ref   pg    3.0  0.15 1
    XPP2 pfet     vdd   sel   pg    3.0  0.15 1
    XNP1 pfet     vdd   ref_b nn    5.0  0.15 1
    XNP2 pfet     nn    sel   ng    5.0  0.15 1
}
set buses {vss vcm vrefn out vrefp vdd}
set ports {out vrefp vrefn vcm en sel vdd vss}

# ROW GEOMETRY
set device_space [kit get rule.diff.space]
set lvt_space [expr {$device_space + [kit get rule.lvt.sd_space] + [kit get rule.lvt.fet_space]}]
set rail_height [kit get style.tap.rail]
set stub [kit get style.mos.stub]
set well_enc [kit get rule.nwell.ntap_enc]
set row_y [expr {$rail_height + [kit get rule.m1.space] + [mos::depth]}]

# Places devices left to right from x; adds their stubs to pins
proc place_row {devices x} {
    global device_space lvt_space row_y pins top diff_top
    set previous ""
    foreach {name type source gate drain w l fingers} $devices {
        set lvt [dict get [kit get device.$type] lvt]
        if {$previous ne "" && $lvt != $previous} {
            set x [expr {$x + $lvt_space - $device_space}]
        }
        set previous $lvt
        set placed [mos::draw $type $x $row_y $w $l $fingers]
        foreach {terminal net} [list s $source g $gate d $drain] {
            lappend pins [list $net {*}[dict get $placed stubs $terminal]]
        }
        lassign [dict get $placed bbox] bx0 by0 bx1 by1
        set top [expr {max($top, $by1)}]
        set diff_top [expr {max($diff_top, [lindex [dict get $placed diff] 3])}]
        set x [expr {$bx1 + $device_space}]
    }
    return [expr {$x - $device_space}]
}

# NMOS ROW after the vss tie
set pins {}
set top 0
set diff_top 0
set vss_tie [expr {$device_space}]
set nmos_right [place_row $nmos [expr {$vss_tie + $stub + $device_space}]]

# PMOS ROW in the well, then the vdd tie
set well_left [expr {$nmos_right + [kit get rule.nwell.ndiff_space]}]
set pmos_right [place_row $pmos [expr {$well_left + [kit get rule.nwell.pdiff_enc] + $device_space}]]
set vdd_tie [expr {$pmos_right + $device_space}]
set well_right [expr {$vdd_tie + $stub + $device_space + $well_enc}]

# TAP STRIPS and their ties
set ptap [tap::strip ptap 0 0 [expr {$well_left - [kit get rule.nwell.ptap_space]}]]
set ntap [tap::strip ntap [expr {$well_left + $well_enc}] 0 [expr {$well_right - $well_left - 2 * $well_enc}]]
set rail_top [lindex [dict get $ptap rail] 3]
lappend pins [list vss $vss_tie [expr {$vss_tie + $stub}] $rail_top]
lappend pins [list vdd $vdd_tie [expr {$vdd_tie + $stub}] $rail_top]
set tap_bottom [lindex [dict get $ntap diff] 1]
draw::rect nwell $well_left [expr {$tap_bottom - $well_enc}] $well_right [expr {$diff_top + [kit get rule.nwell.pdiff_enc]}]

# CHANNEL
set tracks [route::channel $pins [expr {$top + [kit get rule.m1.space]}] 0 $well_right $buses]

# PORTS
set index 0
foreach net $ports {
    draw::pin $net m2 {*}[dict get $tracks $net] [incr index]
}
set cell_top [expr {[lindex [lsort -real [lmap t [dict values $tracks] {lindex $t 3}]] end] + [kit get rule.m2.space] / 2.0}]
draw::write cdac_switch $out_dir [list 0 [expr {$tap_bottom - $well_enc}] $well_right $cell_top]
