# Lengths in um. Via sizes are Magic's drawn size, cut plus enclosure.

set_value kit sky130A
set_value grid 0.005

# LAYERS (Magic types)
values layer {
    nwell    nwell
    ndiff    ndiffusion
    pdiff    pdiffusion
    ndc      ndcontact
    pdc      pdcontact
    ptap     psubstratepdiff
    ntap     nsubstratendiff
    ptapc    psubstratepcontact
    ntapc    nsubstratencontact
    poly     polysilicon
    pc       polycont
    li       locali
    mcon     viali
    m1       metal1
    via1     via1
    m2       metal2
    via2     via2
    m3       metal3
    via3     via3
    m4       metal4
    via4     via4
    m5       metal5
    capm     mimcap
    capmc    mimcapcontact
}

# PIN LAYERS for labels, by routing level
values pin {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}

# DEVICES
values device.nfet     {model sky130_fd_pr__nfet_01v8     gate nfet    diff ndiff contact ndc well ""    tap ptap tapc ptapc lmin 0.15 wmin 0.42 lvt 0}
values device.nfet_lvt {model sky130_fd_pr__nfet_01v8_lvt gate nfetlvt diff ndiff contact ndc well ""    tap ptap tapc ptapc lmin 0.15 wmin 0.42 lvt 1}
values device.pfet     {model sky130_fd_pr__pfet_01v8     gate pfet    diff pdiff contact pdc well nwell tap ntap tapc ntapc lmin 0.15 wmin 0.42 lvt 0}
values device.pfet_lvt {model sky130_fd_pr__pfet_01v8_lvt gate pfetlvt diff pdiff contact pdc well nwell tap ntap tapc ntapc lmin 0.35 wmin 0.42 lvt 1}
values device.mim      {model sky130_fd_pr__cap_mim_m3_1 bottom m3 top m4 wmin 1.0}

# DIFFUSION AND TAP
values rule.diff {
    width        0.15
    space        0.27
    gate_ext     0.25
    tap_space    0.27
}
values rule.tap {
    width        0.29
    contact_end  0.12
    max_distance 15.0
}

# POLY
values rule.poly {
    width        0.15
    space        0.21
    endcap       0.13
    diff_space   0.075
}

# LICON
values rule.licon {
    size         0.17
    space        0.17
    diff_enc     0.04
    diff_enc_end 0.06
    gate_space   0.055
    poly_enc     0.05
    poly_enc_end 0.08
    pc_diff      0.19
}

# LOCAL INTERCONNECT
values rule.li {
    width        0.17
    space        0.17
    enc_end      0.08
    area         0.0561
}

# MCON AND METAL1
values rule.mcon {
    size         0.17
    space        0.19
}
values rule.m1 {
    width        0.14
    space        0.14
    mcon_enc     0.03
    mcon_enc_end 0.06
    area         0.083
    wide         3.0
    wide_space   0.28
}

# VIA1 AND METAL2
values rule.via1 {
    size         0.26
    space        0.06
    enc_end      0.03
}
values rule.m2 {
    width        0.14
    space        0.14
    area         0.0676
    wide         3.0
    wide_space   0.28
}

# VIA2 AND METAL3
values rule.via2 {
    size         0.28
    space        0.12
    m2_enc_end   0.045
    m3_enc       0.025
}
values rule.m3 {
    width        0.30
    space        0.30
    area         0.24
    wide         3.0
    wide_space   0.40
}

# VIA3 AND METAL4
values rule.via3 {
    size         0.32
    space        0.08
    m3_enc_end   0.03
    m4_enc       0.005
}
values rule.m4 {
    width        0.30
    space        0.30
    area         0.24
    wide         3.0
    wide_space   0.40
}

# VIA4 AND METAL5
values rule.via4 {
    size         1.18
    space        0.42
    m5_enc       0.12
}
values rule.m5 {
    width        1.60
    space        1.60
}

# NWELL
values rule.nwell {
    width        0.84
    space        1.27
    pdiff_enc    0.18
    ntap_enc     0.18
    ndiff_space  0.34
    ptap_space   0.13
}

# LOW-VT IMPLANT
values rule.lvt {
    fet_space    0.36
    sd_space     0.415
}

# MIM CAPACITOR
values rule.capm {
    width        1.0
    space        0.84
    m3_enc       0.14
    contact_enc  0.08
    via2_space   0.10
    via3_space   0.08
    m3_other     1.34
    contact_size 0.32
    contact_space 0.08
}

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
