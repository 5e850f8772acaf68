* Break-before-make logic and gate drivers of one CDAC group

.subckt cdac_driver en sel pg ng tg_ng tg_pg vdd vss

* DELAY
* en_d rises one short stage after en but falls late through the long NMOS.
* The late fall holds the Vcm gate off until the reference gates are off.
XDN1 en_b en vss vss sg13_lv_nmos w=0.42u l=0.13u
XDP1 en_b en vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XDN2 en_d en_b vss vss sg13_lv_nmos w=0.42u l=0.8u
XDP2 en_d en_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u

* REFERENCE ENABLE
XAN1 ref_b en na vss sg13_lv_nmos w=1u l=0.13u
XAN2 na en_d vss vss sg13_lv_nmos w=1u l=0.13u
XAP1 ref_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XAP2 ref_b en_d vdd vdd sg13_lv_pmos w=1u l=0.13u
XRN1 ref ref_b vss vss sg13_lv_nmos w=1u l=0.13u
XRP1 ref ref_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* VCM NMOS GATE tg_ng = not (en or en_d)
* Only the en devices switch the gate off. XTN2 just holds it low while en_d
* falls, so it is small.
XTN1 tg_ng en vss vss sg13_lv_nmos w=10u l=0.13u
XTN2 tg_ng en_d vss vss sg13_lv_nmos w=1u l=0.13u
XTP1 nt en vdd vdd sg13_lv_pmos w=10u l=0.13u
XTP2 nt en vdd vdd sg13_lv_pmos w=10u l=0.13u
XTP3 tg_ng en_d nt vdd sg13_lv_pmos w=10u l=0.13u
XTP4 tg_ng en_d nt vdd sg13_lv_pmos w=10u l=0.13u

* VCM PMOS GATE
XUN1 tg_pg tg_ng vss vss sg13_lv_nmos w=10u l=0.13u
XUN2 tg_pg tg_ng vss vss sg13_lv_nmos w=10u l=0.13u
XUP1 tg_pg tg_ng vdd vdd sg13_lv_pmos w=10u l=0.13u

* VREFP GATE pg = not (ref and sel)
XPP1 pg ref vdd vdd sg13_lv_pmos w=10u l=0.13u
XPP2 pg sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XPN1 pg ref np vss sg13_lv_nmos w=10u l=0.13u
XPN2 np sel vss vss sg13_lv_nmos w=10u l=0.13u

* VREFN GATE ng = not (ref_b or sel)
XNN1 ng ref_b vss vss sg13_lv_nmos w=4u l=0.13u
XNN2 ng sel vss vss sg13_lv_nmos w=1u l=0.13u
XNP1 nn sel vdd vdd sg13_lv_pmos w=6u l=0.13u
XNP2 ng ref_b nn vdd sg13_lv_pmos w=6u l=0.13u
.ends cdac_driver
