Design review
=============

Each row below is a fault in the plan shown with a failing case, what the
design does about it and the test or sign-off row that covers it now. Rows 1
to 8 were found from the requirements and the plan alone, before any design
work. Rows 9 and 10 come from a second reading of the plan, in which nothing
was simulated, and row 11 from the layout of the array. Rows 12 and 13 come
from trying the project as a new user would and from a random draw of layout
faults against the layout check. Rows 14 to 18 come from a reviewer who read
only the requirements and the plan, given the design of ``cdac`` before it was
drawn: one switch size for every slice, one driver size for every group, the
linearity states and the break-before-make bench. Rows 19 and 20 come from
bringing the switch and the whole ``cdac`` up on ihp-sg13g2. A row whose test does not exist yet says so.

Figures named here come from ``signoff sim signoff/cdac_sky130.toml BENCH
--corner ss_cold`` on the netlists extracted from the current layouts.

.. list-table::
   :header-rows: 1
   :widths: 3 22 7 30 38

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The step-1 loop returns through the Vcm gates of the other 512 units. With
       minimum gates at ss, -40 C and 1.62 V the step-1 error at 10 ns is 128 LSB
       against 10 allowed.
     - high
     - The Vcm gate of ``cdac_switch`` is a transmission gate of
       nfet_01v8_lvt (6 fingers of 5 um) and pfet_01v8_lvt (4 fingers of 5 um),
       sized for a 64-unit slice, with a vrefp pfet of 4 fingers of 5 um. The
       extracted loop is 87 ohm at ss_cold against about 180 ohm allowed.
       Narrow lvt fingers conduct poorly when slow and cold (about 20 kohm um
       at 2.5 um against 13 kohm um at 5 um), so the fingers are 5 um wide.
     - Row ``step1_loop`` (bench ``switch_ron``) at every corner. The settling
       rows ``settle_step1`` to ``settle_step12`` need the codes bench and the
       whole ``cdac``, which do not exist yet (pending).
   * - 2
     - The Eq. (6) check could never fail, because with r taken from Eq. (4) it
       holds for any p(k) once p(1) = 2^(N-1). The p(4) = 75 fault would pass.
     - high
     - Set files declare N, M, p(k), r and the reference's q(k). Eq. (6) takes
       the recomputed q(k) and the declared r. Recomputed q(k) must be 0 or more
       and equal the declared ones.
     - Fault ``weights_p4_75`` in ``signoff/cdac_sky130.toml``. Tests
       ``weights-fault-p4-75``, ``weights-eq6-declared-r``, ``weights-eq6-past``,
       ``weights-eq3-past``, ``weights-eq4-past``, ``weights-q-negative-past``,
       ``weights-q-declared-past`` and ``weights-units-past``.
   * - 3
     - The codes model ignored the pivot of the parasitic at Vin = Vcm. At
       Cp = 3 % every input of the codes bench lands about 30 codes away from
       the model.
     - high
     - The behavioural loop has a second form referred to Vcm,
       Vref(k) = 1024 - g p(1) + g sum s(i-1) p(i), with g measured.
     - Model part: tests ``weights-gain-vcm-hand`` (g = 0.97 against a hand
       calculation), ``weights-gain-vcm-unity`` and ``weights-gain-vcm-pivot``.
       The codes bench, which uses it, does not exist yet (pending row
       ``cdac_sky130:spec:codes``).
   * - 4
     - LVS merges parallel capacitors within 1 %, so group 3 drawn with 112
       units (0.885 % short) would pass.
     - high
     - Bottom plates are cut into slices of at most 64 units, each with its own
       net and switch, in the schematic too. ``cdac_switch`` is sized for one
       such slice.
     - ``cdac_array`` and its schematic, typed out from the design set by
       ``cells/cdac_array_spice.tcl``, hold 24 slice nets and the
       termination net, and LVS matches all 1156 devices with their sizes.
       Test ``caparray-1.5`` holds the slice sizes (57 and 56 units for
       group 3). The fault ``group 3 drawn with 112 units`` is planted with
       cell ``cdac``, which does not exist yet.
   * - 5
     - The CI time and memory budget broke with one switch a unit (988 s and
       11.6 GB a conversion).
     - high
     - One multi-finger switch a slice, KLU in every simulation and no forced
       small time step.
     - ``doc/ci_budget.md``. On the real ``cdac_array`` the RC extraction took
       11 s, and one 130 ns transient with 24 extracted switches took 104 s and
       768 MB with KLU (15 s and 122 MB in the plan). The memory is set by the
       1,008 switch transistors. The plan's benches come to about 268 CPU
       minutes, which fits 60 minutes on 8 cores but not on 2.
   * - 6
     - A 4096-point ramp laid over the design full scale read a true DNL of
       0.35 LSB as 0.578 LSB at g = 0.95.
     - medium
     - The ramp spans the converter's own full scale, and every transition is
       also found by bisection to 0.001 LSB for a second DNL figure.
     - Tests ``weights-linearity-own-scale``, ``weights-linearity-w2-dnl``,
       ``weights-linearity-w2-past`` and ``weights-linearity-w2-quantized``. The
       last one records that a true DNL of 0.49 LSB can read 0.5004 LSB on the
       ramp, so ``dnl_met`` can be 0 where the bisected figure meets the limit.
   * - 7
     - A MiM spacing cut in the kit table would draw nothing closer, because the
       plates have 5 um of space at a 9 um pitch.
     - medium
     - The fault is a layout patch that moves one unit's plate to 0.5 um of its
       neighbour.
     - No test yet. The fault is planted with cell ``cdac``, which does not
       exist yet.
   * - 8
     - The sky130A unit mismatch was said to be 2.8 %/sqrt(um2).
     - none
     - Not a fault. 0.47 %/sqrt(area) gives 0.13 % for a 4 x 4 um unit.
     - Row ``dnl_yield`` (40 fixed-seed samples), pending until the linearity
       bench exists.
   * - 9
     - The return to Vcm during sampling had no time budget. After code 0 every
       slice returns from vrefp, and a slow return shifts the held sample by
       more than 0.5 LSB, which redundancy cannot correct.
     - high
     - The sampling phase lasts two step clocks (20 ns). A bench of one slice
       read 0.021 LSB at ss_cold, but the codes bench found group 1 still
       above vcm at the end of sampling on the extracted cdac, because its
       driver loads eight switches and turned the Vcm PMOS on late. The Vcm
       gate now has five nfet_01v8_lvt fingers, and ``cdac_driver`` pulls
       ``tg_pg`` down through two 7 um fingers and ``tg_ng`` up through doubled
       stacks. The whole extracted cdac at ss_cold read 0.90 LSB before this
       change and 0.074 LSB after it. A second pfet_01v8_lvt finger returned
       as fast but leaked into vcm at ff_hot, where bbm_charge read 2.7.
     - Row ``vcm_return`` (bench ``vcm_return``, on the extracted ``cdac``) at
       every corner, and the codes bench.
   * - 10
     - The bandgap has no target voltage, so a core stuck at 0.2 V would pass
       ``sub_1v`` and ``started``.
     - high
     - Not built yet. The bandgap must get a nominal output and tolerance for
       each kit, and ``started`` may return 1 only when the output settles
       inside that window in every listed condition.
     - No test yet. Pending rows ``bandgap_sky130:*`` and ``bandgap_sg13g2:*``
       carry the rule.
   * - 11
     - Found while drawing ``cdac_array``. With the top-plate mesh on met4 in
       both directions over the met2 bottom-plate buses, each unit's coupling
       from top plate to its own bus grew with the bus length. The extracted
       array gave 1.75 fF a unit for group 1 against 2.2 fF for one-unit
       groups, which moves W(1) by about 1.8 LSB.
     - high
     - The buses run on met1 under a met2 plane tied to vss, each unit drops to
       its bus through an li jumper, and active units join on met4 along rows
       only, with the rows joined by a met5 strap. The extracted coupling is
       now 1.639 to 1.644 fF a unit for every group.
     - Measured once from the extracted ``cdac_array`` netlist of ``signoff run``
       by summing the capacitors between ``top`` and each bottom net. No test
       holds it yet. The linearity bench, which reads the weights from the
       extracted array, will cover it.
   * - 12
     - Two units of different groups exchange bottom-plate nets. The unit
       count of every group stays the same and the centroids move by 0.04
       pitch, so the layout check passed it, and so did LVS, which sees the
       same devices on the same nets.
     - high
     - The layout check holds each unit's net against the placer's net at its
       position, and each slice's and group's unit count against the plan and
       the design set. A dummy must have both plates on vss.
     - Tests ``layout_check-4.0`` to ``layout_check-4.7`` on the judgement, and
       ``layout_check-3.5`` (two units exchanged) and ``layout_check-3.6`` (one
       unit moved to another group) on small arrays drawn in Magic.
   * - 13
     - With an empty HOME and no PDK_ROOT, the kit's rc file looked for the
       tech file under the home folder and Magic quit with status 0 before
       the driver ran. ``make layout-check`` printed nothing and passed, and
       ``make signoff`` stopped with no reason.
     - high
     - The Makefile exports PDK_ROOT and looks for the tech file before Magic
       starts. The drivers fail when the kit's technology is not loaded, a
       cell draws nothing or a view was not written, and a cell counts as
       built only when its driver printed its last line. ``make
       layout-check`` fails unless it printed a verdict.
     - Tests ``layout_check-3.0`` and ``layout_check-3.8`` to
       ``layout_check-3.11``. CI is run with an empty HOME, and once with
       PDK_ROOT unset.
   * - 14
     - The break-before-make charge, taken as a share of the slice charge C
       (Vrefp - Vcm) from the vcm source over every move, reads about 100 % on
       a move back to Vcm, where vcm supplies the slice's whole charge. With one
       switch size for every slice, the gate feedthrough alone is about 59 % of
       a one-unit slice's charge, so a limit that passes group 12 passes 1 pC of
       crossover in group 1.
     - high
     - A move away from Vcm is judged by the vcm source, with the coupling of
       the moving slices to the slices that vcm holds added back from the
       extracted capacitors. A move back is judged by the reference source it
       leaves. The charge is taken per switch in units of one unit's charge
       C_u (Vrefp - Vcm), about 30.6 fC, and a quiet window gives the static
       leakage that is subtracted.
     - Row ``bbm_charge`` of our own on the extracted ``cdac``, at every corner.
   * - 15
     - A gate or control net that couples to ``top`` moves while ``top``
       floats. The charge stays on ``top`` and shifts the code, but no ``.ac``
       linearity state moves those nets, so the DNL rows cannot see it. 1.8 fF
       on a gate net is 0.1 LSB.
     - medium
     - Drivers, gate rails and control pins sit in columns left of the array's
       bottom-plate trunks, away from the met4 mesh and the met5 strap of
       ``top``. The extracted ``cdac`` has no capacitor between ``top`` and any
       gate, enable, select or supply net other than vss and vcm.
     - Row ``top_switching`` of our own (at most 0.5 fF, 0.03 LSB at 1.98 V),
       read by the linearity bench from the extracted netlist, and the tests
       ``linearity-capsum-switching*`` on a small netlist.
   * - 16
     - Magic extracts each finger as one lumped transistor, so an extracted
       bench cannot see the late turn-off at the far end of a wide finger fed
       from one end, which eats the break-before-make gap.
     - medium
     - The kit table holds the widest finger fed from one end (7 um) and
       ``mos::geometry`` refuses a wider one, so no cell can be drawn with it.
     - Test ``mos-2.3`` (7 um accepted, one grid step wider refused, for every
       transistor type).
   * - 17
     - Bottom-plate wiring from the array to the switches could add coupling
       to ``top`` that differs between groups. 1 fF on one group's net is 0.029
       LSB of that weight.
     - medium
     - The switches, drivers and slice wires stay left of the array's trunks,
       and the nearest ``top`` metal is behind the dummy column. The extracted
       ``cdac`` gives 1.6390 to 1.6444 fF a unit between ``top`` and each slice
       net beyond the MiM units, equal to 1e-6 fF to the array extracted alone.
     - Row ``method_gap`` (the simulated weights against the netlist sums,
       within 0.1 %) and the linearity rows. The table of coupling a unit was
       taken once from ``signoff extract signoff/cdac_sky130.toml cdac``.
   * - 18
     - The resistance of the vrefp and vcm wiring is in series with the whole
       step-1 loop, while each switch's resistance is shared by eight slices.
       300 um of 1 um met1 would be 37 ohm, a fifth of the 180 ohm loop.
     - medium
     - vrefp, vrefn and vcm run on 6 um met3 rails and met4 straps. An
       operating point on the extracted resistors, 5 mA spread over the device
       terminals of each net, gave 0.88 ohm for vrefp into group 1, 1.16 ohm for
       vcm out of the other 16 switches and 0.71 ohm for vrefn.
     - No test holds the wiring resistance. The step-1 loop row measures the
       switch alone. The codes bench (step-1 settling on the extracted
       ``cdac``) will cover it.
   * - 19
     - The ihp-sg13g2 limits hold no step-1 loop row, so a switch with any Vcm
       gate would pass. The kit has no low-threshold device, and at ss, -40 C
       and 1.08 V a single sg13_lv_nmos finger at mid-rail is 200 kohm um at
       1 um and 44 kohm um at 10 um, with the sg13_lv_pmos nearly off (570
       kohm um).
     - high
     - The row follows sky130A, a 2 ns time constant for step 1 at the slow,
       high-capacitance corner. The cap_cmim model at wcs gives 1.65 fF/um2
       and 0.04 fF/um of edge, 27.04 fF for a 4 x 4 um unit (27.03 fF at
       -40 C). Group 1 (512 units) in series with the other 512 is 6.92 pF,
       or 289 ohm. With the top-plate parasitic at its own limit, 10 % of the
       array or 2.77 pF, beside the other 512 units, group 1 sees 7.55 pF and
       2 ns allows 265 ohm, so the row is at most 260 ohm. The switch has a
       Vcm gate of five 10 um sg13_lv_nmos fingers and one 10 um sg13_lv_pmos
       finger, and a vrefp switch of two 10 um sg13_lv_pmos fingers. Wide
       fingers are used because the NMOS at mid-rail is 44 kohm um at 10 um
       against 73 kohm um at 5 um. The extracted loop is 129.9 ohm at
       ss_cold (switch_ron on a scratch configuration of the two cells with
       the ihp-sg13g2 limits).
     - Row ``step1_loop`` (bench ``switch_ron``) of
       ``signoff/cdac_sg13g2.toml`` at every corner. The bottom-plate coupling of
       group 1 to slices that vcm holds is left out of the 260 ohm, because
       the ihp-sg13g2 ``cdac`` is not drawn. On sky130A it added 1.37 pF to
       9.49 pF.
   * - 20
     - With every bench on the extracted ihp-sg13g2 ``cdac`` (the layout of
       842b8b2, five NMOS fingers and one PMOS finger on the Vcm gate),
       bbm_charge read 2.22, 6.08 and 3.42 Q_LSB a switch at tt, ss_cold and
       ff_hot, and vcm_return 4.19 LSB at ss_cold. The 50 um gate NMOS gives
       vcm about 25 fC as it turns off, against a Q_LSB of 14.8 fC (24.6 fF
       at 0.6 V), and at ss_cold a slice coming back from vrefp was still
       37 mV above vcm after the 20 ns sampling phase. Near vcm only the NMOS
       conducts: at ss_cold and vcm + 10 mV a 10 um sg13_lv_nmos is 5.9 kohm
       and a 10 um sg13_lv_pmos 39 kohm.
     - high
     - Three PMOS fingers carry the start of the return from vrefp, eight
       NMOS fingers its end, and six 6.6 um NMOS with both ends on vcm,
       gated by tg_pg, take back the gate NMOS's turn-off charge. After a
       mixed code the return is slower than after code 0, the case that
       vcm_return measures. With seven fingers (f4be247) vcm_return read 0.095 LSB at
       ss_cold and the codes bench still read conversion 3 one code low
       (1022 against 1023). With eight, in ``signoff run
       signoff/cdac_sg13g2.toml`` at bc7c111, the rows read bbm_charge 1.38
       to 1.48, vcm_return 0.039 LSB and step1_loop 89.0 ohm at ss_cold.
       The same configuration at f0bbc1e, with the codes runs at once,
       passed all 25 spec rows: 20 codes of 20 at every corner, and at
       ss_cold 7.00 LSB at step 1, 5.67 at step 2 and at most 0.39 from
       step 5 on, the closest to its limit being step 11 (0.389 against
       0.5).
     - Rows ``bbm_charge``, ``vcm_return``, ``codes`` and
       ``settle_step1`` to ``settle_step12`` of
       ``signoff/cdac_sg13g2.toml``.
