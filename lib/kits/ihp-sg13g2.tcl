# Lengths in um. Contact and via sizes are Magic's drawn size, cut plus
# enclosure, so an enclosure here is what a layer adds beyond that. Each
# rule line ends with the kit's name for the rule, as Magic's DRC deck
# (ihp-sg13g2-drc.tech) or KLayout's rule table (sg13g2_tech_default.json)
# gives it. The values that the MiM unit, the capacitor array and its guard
# ring draw with have been through the kit's KLayout decks and Magic's full
# rules in cdac_unit and cdac_array, and the transistor, row and tap values
# in cdac_switch and cdac_driver.

set_value kit ihp-sg13g2
set_value grid 0.005

# LAYERS (Magic types), by role
values layer {
    nwell        nwell
    ndiff        ndiff
    pdiff        pdiff
    ndc          ndiffc
    pdc          pdiffc
    ptap         psubdiff
    ntap         nsubdiff
    ptapc        psubdiffcont
    ntapc        nsubdiffcont
    poly         poly
    pc           polycont
    nfet         nmos
    pfet         pmos
    m1           metal1
    via1         via1
    m2           metal2
    via2         via2
    m3           metal3
    via3         via3
    m4           metal4
    via4         via4
    m5           metal5
    via5         via5
    m6           metal6
    via6         via6
    m7           metal7
    mim          mimcap
    mim_contact  mimcapcontact
}

# CONTACT STACK
# Contacts land on the first metal, as there is no local interconnect. m6
# and m7 are TopMetal1 and TopMetal2, and via5 and via6 TopVia1 and TopVia2.
values stack {
    local  {}
    metals {m1 m2 m3 m4 m5 m6 m7}
    vias   {via1 via2 via3 via4 via5 via6}
}

# LEF WRITING
# Roles whose paint lies on the plane of Metal1, the first routing layer of
# Magic's LEF section
values lef {
    plane        {m1 via1 ndc pdc ptapc ntapc pc}
}

# PIN LAYERS for labels, by metal
values pin {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5 m6 metal6 m7 metal7}

# DEVICES and the layer of each of their parts
values device.nfet {model sg13_lv_nmos gate nfet diff ndiff contact ndc poly poly poly_contact pc well "" tap ptap lmin 0.13 wmin 0.15 implant ""}
values device.pfet {model sg13_lv_pmos gate pfet diff pdiff contact pdc poly poly poly_contact pc well nwell tap ntap lmin 0.13 wmin 0.15 implant ""}
# A gate finger fed from one end may be 10 um wide (style.mos.finger_max).
# Gate poly is silicided (rsil, 7 ohm/sq against 48 ohm/sq of sky130A poly)
# over 2.24 nm of oxide, so such a finger has about half the gate RC of a
# 7 um sky130A one. A 20 um PMOS finger simulated out of line with narrower
# ones, so wider fingers are kept out.
values device.ptap {diff ptap contact ptapc well ""}
values device.ntap {diff ntap contact ntapc well nwell}
# The MiM's least side is that of the smallest square plate on the grid
# that keeps the least area (MIM.f, 1.3 um2), which is above MIM.a.
values device.mim  {model cap_cmim cap mim contact mim_contact bottom m5 top m6 wmin 1.145}

# SPICE LENGTHS carry the suffix u, because the kit's models take metres
set_value spice.length_unit u

# DIFFUSION, TAP AND POLY
rule diff.width           0.15   Act.a
rule diff.space           0.21   Act.b
rule diff.gate_ext        0.23   Act.c
rule tap.width            0.15   Act.a
rule poly.width           0.13   Gat.a
rule poly.space           0.18   Gat.b
rule poly.endcap          0.18   Gat.c
rule poly.diff_space      0.07   Gat.d

# CONTACT from diffusion, tap and poly to the first level
rule contact.size         0.16   Cnt.a
rule contact.space        0.18   Cnt.b
rule contact.diff_enc     0.07   Cnt.c
rule contact.diff_enc_end 0.07   Cnt.c
rule contact.tap_enc_end  0.07   Cnt.c
rule contact.gate_space   0.11   Cnt.f
rule contact.poly_enc     0.07   Cnt.d
rule contact.poly_enc_end 0.07   Cnt.d
rule contact.poly_diff_space 0.14 Cnt.e
rule contact.above_enc    0      M1.c
rule contact.above_enc_end 0.05  M1.c1

# METALS
# There are two wide tiers (0.22 or 0.24 um of space above 0.3 or 0.39 um of
# width, 0.6 um above 10 um), and the table keeps the wider space from the
# first tier on. TopMetal1 and TopMetal2 have no area rule. KLayout's deck
# does not flag M2.e to M5.e between two lines that are both wide, where
# Magic's full rules do.
rule m1.width             0.16   M1.a
rule m1.space             0.18   M1.b
rule m1.area              0.09   M1.d
rule m1.wide              0.3    M1.e
rule m1.wide_space        0.6    M1.f
rule m2.width             0.20   M2.a
rule m2.space             0.21   M2.b
rule m2.area              0.144  M2.d
rule m2.wide              0.39   M2.e
rule m2.wide_space        0.6    M2.f
rule m3.width             0.20   M3.a
rule m3.space             0.21   M3.b
rule m3.area              0.144  M3.d
rule m3.wide              0.39   M3.e
rule m3.wide_space        0.6    M3.f
rule m4.width             0.20   M4.a
rule m4.space             0.21   M4.b
rule m4.area              0.144  M4.d
rule m4.wide              0.39   M4.e
rule m4.wide_space        0.6    M4.f
rule m5.width             0.20   M5.a
rule m5.space             0.21   M5.b
rule m5.area              0.144  M5.d
rule m5.wide              0.39   M5.e
rule m5.wide_space        0.6    M5.f
rule m6.width             1.64   TM1.a
rule m6.space             1.64   TM1.b
rule m6.area              0      none
rule m6.wide              1.64   TM1.b
rule m6.wide_space        1.64   TM1.b
rule m7.width             2.0    TM2.a
rule m7.space             2.0    TM2.b
rule m7.area              0      none
rule m7.wide              5.0    TM2.bR
rule m7.wide_space        5.0    TM2.bR

# VIAS, each with the metal below and above it
rule via1.size            0.20   {V1.a + 2 * M2.c}
rule via1.space           0.21   {V1.b - 2 * M2.c}
rule via1.below_enc       0.005  {V1.c - M2.c}
rule via1.below_enc_end   0.045  {V1.c1 - M2.c}
rule via1.above_enc       0      M2.c
rule via1.above_enc_end   0.045  {M2.c1 - M2.c}
rule via2.size            0.20   {V2.a + 2 * V2.c}
rule via2.space           0.21   {V2.b - 2 * V2.c}
rule via2.below_enc       0      V2.c
rule via2.below_enc_end   0.045  {V2.c1 - V2.c}
rule via2.above_enc       0      V2.c
rule via2.above_enc_end   0.045  {M3.c1 - V2.c}
rule via3.size            0.20   {V3.a + 2 * V3.c}
rule via3.space           0.21   {V3.b - 2 * V3.c}
rule via3.below_enc       0      V3.c
rule via3.below_enc_end   0.045  {V3.c1 - V3.c}
rule via3.above_enc       0      V3.c
rule via3.above_enc_end   0.045  {M4.c1 - V3.c}
rule via4.size            0.20   {V4.a + 2 * V4.c}
rule via4.space           0.21   {V4.b - 2 * V4.c}
rule via4.below_enc       0      V4.c
rule via4.below_enc_end   0.045  {V4.c1 - V4.c}
rule via4.above_enc       0      V4.c
rule via4.above_enc_end   0.045  {M5.c1 - V4.c}
rule via5.size            0.62   {TV1.a + 2 * TV1.c}
rule via5.space           0.22   {TV1.b - 2 * TV1.c}
rule via5.below_enc       0      TV1.c
rule via5.below_enc_end   0      TV1.c
rule via5.above_enc       0.32   {TV1.d - TV1.c}
rule via5.above_enc_end   0.32   {TV1.d - TV1.c}
rule via6.size            1.9    {TV2.a + 2 * TV2.c}
rule via6.space           0.06   {TV2.b - 2 * TV2.c}
rule via6.below_enc       0      TV2.c
rule via6.below_enc_end   0      TV2.c
rule via6.above_enc       0      {TV2.d - TV2.c}
rule via6.above_enc_end   0      {TV2.d - TV2.c}

# NWELL
rule nwell.width          0.62   NW.a
rule nwell.space          0.62   NW.b
rule nwell.pdiff_enc      0.31   NW.c
rule nwell.ntap_enc       0.24   NW.e
rule nwell.ndiff_space    0.31   NW.d
rule nwell.ptap_space     0.24   NW.f

# MIM CAPACITOR
# The landing cut joins the bottom plate to the metal below it, and the tie
# cut joins it to the top plate metal. Magic writes the MiM contact's cuts
# (Vmim) MIM.d inside its drawn edge, so the contact covers the whole plate.
# An inset contact would leave TopMetal1 over the plate's rim, which Magic's
# full rules take for unrelated TopMetal1 (MIM.e). The kit has no rule for
# unrelated Metal5 near the MiM, so the wide Metal5 space stands in for it.
rule mim.width            1.14   MIM.a
rule mim.space            0.6    MIM.b
rule mim.bottom_enc       0.6    MIM.c
rule mim.contact_enc      0      MIM.d
rule mim.landing_cut_space 0.81  MIM.i
rule mim.tie_cut_space    1.17   {MIM.c + MIM.d + M5.b}
rule mim.bottom_other_space 0.6  M5.f

# DRAWING CHOICES (not rules)
# The mesh is as wide as a TopVia2, so that the row strap's cut on the
# array's last column boundary leaves no TopMetal1 notch (TM1.b) beside it.
values style.mos {
    strap        0.30
    stub         0.26
    finger_max   10.0
}
values style.label {
    size         0.1
}
values style.tap {
    rail         0.40
}
# Bus tracks stay under the wide width of M2.e, so that the channel keeps
# the plain space between them.
values style.route {
    track        0.26
    supply       0.38
}
values style.unitcap {
    pitch        9.0
    mesh         1.9
    landing      0.80
}
values style.guardring {
    gap          2.0
}
# Bus tracks stay under the wide width of M3.e and M4.e, so that they keep
# the plain space.
values style.caparray {
    track        0.38
    trunk        1.00
}
