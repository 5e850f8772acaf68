# Lengths in um. Contact and via sizes are Magic's drawn size, cut plus
# enclosure, so an enclosure here is what a layer adds beyond that. Each
# rule line ends with the kit's name for the rule, as Magic's DRC deck
# (sky130A.tech) gives it, or the kit's rule manual where the deck names
# none (ct.4).

set_value kit sky130A
set_value grid 0.005

# LAYERS (Magic types), by role
values layer {
    nwell        nwell
    ndiff        ndiffusion
    pdiff        pdiffusion
    ndc          ndcontact
    pdc          pdcontact
    ptap         psubstratepdiff
    ntap         nsubstratendiff
    ptapc        psubstratepcontact
    ntapc        nsubstratencontact
    poly         polysilicon
    pc           polycont
    nfet         nfet
    nfet_lvt     nfetlvt
    pfet         pfet
    pfet_lvt     pfetlvt
    local        locali
    local_cut    viali
    m1           metal1
    via1         via1
    m2           metal2
    via2         via2
    m3           metal3
    via3         via3
    m4           metal4
    via4         via4
    m5           metal5
    mim          mimcap
    mim_contact  mimcapcontact
}

# CONTACT STACK
# Contacts land on the local interconnect, whose cut joins it to the first
# metal. Each via joins a metal to the next one up.
values stack {
    local  {local local_cut}
    metals {m1 m2 m3 m4 m5}
    vias   {via1 via2 via3 via4}
}

# LEF WRITING
# Roles whose paint lies on the plane of li, the first routing layer of
# Magic's LEF section
values lef {
    plane        {local local_cut ndc pdc ptapc ntapc pc}
}

# PIN LAYERS for labels, by metal
values pin {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}

# DEVICES and the layer of each of their parts
values device.nfet     {model sky130_fd_pr__nfet_01v8     gate nfet     diff ndiff contact ndc poly poly poly_contact pc well "" tap ptap lmin 0.15 wmin 0.42 implant ""}
values device.nfet_lvt {model sky130_fd_pr__nfet_01v8_lvt gate nfet_lvt diff ndiff contact ndc poly poly poly_contact pc well "" tap ptap lmin 0.15 wmin 0.42 implant lvt}
values device.pfet     {model sky130_fd_pr__pfet_01v8     gate pfet     diff pdiff contact pdc poly poly poly_contact pc well nwell tap ntap lmin 0.15 wmin 0.42 implant ""}
values device.pfet_lvt {model sky130_fd_pr__pfet_01v8_lvt gate pfet_lvt diff pdiff contact pdc poly poly poly_contact pc well nwell tap ntap lmin 0.35 wmin 0.42 implant lvt}
values device.ptap     {diff ptap contact ptapc well ""}
values device.ntap     {diff ntap contact ntapc well nwell}
values device.mim      {model sky130_fd_pr__cap_mim_m3_1 cap mim contact mim_contact bottom m3 top m4 wmin 1.0}

# SPICE LENGTHS in um, to which the kit's model libraries are scaled
set_value spice.length_unit ""

# DIFFUSION, TAP AND POLY
rule diff.width           0.15   difftap.1
rule diff.space           0.27   difftap.3
rule diff.gate_ext        0.25   poly.7
rule tap.width            0.29   difftap.4
rule poly.width           0.15   poly.1a
rule poly.space           0.21   poly.2
rule poly.endcap          0.13   poly.8
rule poly.diff_space      0.075  poly.4

# CONTACT from diffusion, tap and poly to the first level
rule contact.size         0.17   licon.1
rule contact.space        0.17   licon.2
rule contact.diff_enc     0.04   licon.5a
rule contact.diff_enc_end 0.06   licon.5c
rule contact.tap_enc_end  0.12   licon.7
rule contact.gate_space   0.055  licon.11
rule contact.poly_enc     0.05   licon.8
rule contact.poly_enc_end 0.08   licon.8a
rule contact.poly_diff_space 0.19 licon.14
rule contact.above_enc    0      li.5
rule contact.above_enc_end 0.08  li.5

# LOCAL INTERCONNECT and its cut to the first metal
rule local.width          0.17   li.1
rule local.space          0.17   li.3
rule local.area           0.0561 li.6
rule local_cut.size       0.17   mcon.1
rule local_cut.space      0.19   mcon.2
rule local_cut.below_enc  0      ct.4
rule local_cut.below_enc_end 0   ct.4
rule local_cut.above_enc  0.03   met1.4
rule local_cut.above_enc_end 0.06 met1.5

# METALS
# Above the wide width a wire keeps the wide space from unrelated metal.
# met5 has no such rule, so its wide space is its plain space.
rule m1.width             0.14   met1.1
rule m1.space             0.14   met1.2
rule m1.area              0.083  met1.6
rule m1.wide              3.0    met1.3b
rule m1.wide_space        0.28   met1.3b
rule m2.width             0.14   met2.1
rule m2.space             0.14   met2.2
rule m2.area              0.0676 met2.6
rule m2.wide              3.0    met2.3b
rule m2.wide_space        0.28   met2.3b
rule m3.width             0.30   met3.1
rule m3.space             0.30   met3.2
rule m3.area              0.24   met3.6
rule m3.wide              3.0    met3.3d
rule m3.wide_space        0.40   met3.3d
rule m4.width             0.30   met4.1
rule m4.space             0.30   met4.2
rule m4.area              0.24   met4.4a
rule m4.wide              3.0    met4.5b
rule m4.wide_space        0.40   met4.5b
rule m5.width             1.60   met5.1
rule m5.space             1.60   met5.2
rule m5.area              4.0    met5.4
rule m5.wide              3.0    met5.2
rule m5.wide_space        1.60   met5.2

# VIAS, each with the metal below and above it
rule via1.size            0.26   {via.1a + 2 * via.4a}
rule via1.space           0.06   {via.2 - 2 * via.4a}
rule via1.below_enc       0      via.4a
rule via1.below_enc_end   0.03   {via.5a - via.4a}
rule via1.above_enc       0      met2.4
rule via1.above_enc_end   0.03   {met2.5 - met2.4}
rule via2.size            0.28   {via2.1a + 2 * via2.4}
rule via2.space           0.12   {via2.2 - 2 * via2.4}
rule via2.below_enc       0      via2.4
rule via2.below_enc_end   0.045  {via2.4a - via2.4}
rule via2.above_enc       0.025  met3.4
rule via2.above_enc_end   0.025  met3.4
rule via3.size            0.32   {via3.1 + 2 * via3.4}
rule via3.space           0.08   {via3.2 - 2 * via3.4}
rule via3.below_enc       0      via3.4
rule via3.below_enc_end   0.03   {via3.5 - via3.4}
rule via3.above_enc       0.005  {met4.3 - via3.4}
rule via3.above_enc_end   0.005  {met4.3 - via3.4}
rule via4.size            1.18   {via4.1 + 2 * via4.4}
rule via4.space           0.42   {via4.2 - 2 * via4.4}
rule via4.below_enc       0      via4.4
rule via4.below_enc_end   0      via4.4
rule via4.above_enc       0.12   {met5.3 - via4.4}
rule via4.above_enc_end   0.12   {met5.3 - via4.4}

# NWELL
rule nwell.width          0.84   nwell.1
rule nwell.space          1.27   nwell.2a
rule nwell.pdiff_enc      0.18   difftap.8
rule nwell.ntap_enc       0.18   difftap.10
rule nwell.ndiff_space    0.34   difftap.9
rule nwell.ptap_space     0.13   difftap.11

# LOW-VT IMPLANT
rule lvt.fet_space        0.36   lvtn.3a
rule lvt.sd_space         0.415  lvtn.3b

# MIM CAPACITOR
# The landing cut joins the bottom plate to the metal below it, and the tie
# cut joins it to the top plate metal.
rule mim.width            1.0    capm.1
rule mim.space            0.84   capm.2a
rule mim.bottom_enc       0.14   capm.3
rule mim.contact_enc      0.08   {capm.4 - via3.4}
rule mim.landing_cut_space 0.10  {capm.8 - via2.4}
rule mim.tie_cut_space    0.08   {capm.5 - via3.4}
rule mim.bottom_other_space 1.34 capm.11

# DRAWING CHOICES (not rules)
values style.mos {
    strap        0.30
    stub         0.26
    finger_max   7.0
}
values style.label {
    size         0.1
}
values style.tap {
    rail         0.40
}
values style.route {
    track        0.26
    supply       1.00
}
values style.unitcap {
    pitch        9.0
    mesh         1.0
    landing      0.80
}
values style.guardring {
    gap          2.0
}
values style.caparray {
    track        0.40
    trunk        1.00
}
