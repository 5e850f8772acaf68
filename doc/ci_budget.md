# CI time budget

The CI plan rests on two figures that had not been measured: the time of an RC extraction of an array of the full size, and the time and memory of one transistor-level conversion on that extracted netlist. We measured both on a throwaway 34 x 34 array of the MiM unit (1,156 units at a 9 um pitch). The array is not a signed-off cell and is built only under `build/budget/`.

We then took the same two figures on the real `cdac_array`, as described in the section Real cdac_array below.

## Setup

- The layout is drawn by `scripts/budget/array.tcl` with `unitcap::draw`. The top plates join through the met4 mesh, and a met2 line joins the landings of each row, so the array has 35 ports (`top`, `bot1` to `bot34`).
- The schematic is typed out by `scripts/budget/array_spice.tcl` as 1,156 MiM devices, one a line.
- The extraction uses its own configuration, `build/budget/budget.toml` (kind analog, kit sky130, the three corners of the CDAC limits, `parasitics = "rc"`). The extracted array holds 1,156 MiM devices, 14,828 resistors and 408 capacitors. The match passes (netgen: circuits match uniquely).
- The transient deck `scripts/budget/tran130.sp` includes both extracted netlists and the tt models. 24 extracted `cdac_switch` instances drive rows 1 to 24, and rows 25 to 34 are tied to vcm. The top plate is held at vcm by an ideal switch for 10 ns and then released. Each of the 12 steps then enables two rows in its own 10 ns slot, with sel high in steps 1 to 6 and low in 7 to 12. The analysis is `.tran 0.1n 130n` with `.options klu` and no maximum step.
- The extracted switch is the one at commit c835c32 (42 transistors, 739 resistors, 652 capacitors).
- Every process ran on one thread (`OMP_NUM_THREADS=1`, ngspice `num_threads=1`, `ngbehavior=hsa`).

`scripts/budget/run.sh --sparse` runs every step below in order, writes the configuration and the ngspice `.spiceinit`, and leaves each `/usr/bin/time -v` report in `build/budget/*.time`. The figures in the table come from that run.

## Results

| Item | Measured | Plan estimate | Command |
|---|---|---|---|
| Layout of the array | 1.3 s, 86 MB | under 1 s | `/usr/bin/time -v magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/budget/array.tcl` |
| RC extraction and match | 5.5 s, 152 MB | 2 s | `/usr/bin/time -v signoff extract build/budget/budget.toml budget_array` |
| 130 ns transient, KLU | 122 s, 774 MB | 15 s, 122 MB | `cd build/budget && /usr/bin/time -v ngspice -b ../../scripts/budget/tran130.sp` |
| 130 ns transient, Sparse 1.3 | not finished in 300 s (74 ns reached), 773 MB | | `cd build/budget && /usr/bin/time -v timeout 300 ngspice -b tran130_sparse.sp` (the deck without `klu`) |

Times are wall-clock, and memory is the maximum resident set size. Repeats agree within about 10%:

- The layout took 1.1 to 1.7 s in five runs, of which 0.35 s is the start of Magic.
- The extraction took 3.5 to 3.7 s in three runs pinned to one core (`taskset -c 2`).
- The transient took 112 and 114 s in two runs started together on two cores, so two concurrent runs do not slow each other.
- Before c835c32, with the 48-transistor switch, the same deck took 114 s and 875 MB.

Of the 122 s, 112 s is the transient analysis (1,414 accepted time points, 4,502 iterations) and about 10 s is reading the models and setting up. Sparse 1.3 reached 74 ns in 300 s, which puts a whole run at about 8 minutes, four times the KLU run, so the benches must keep `klu`.

## Where the time and memory go

We swapped the extracted netlists for the schematics, one at a time, with the same deck:

| Array | Switches | Time | Memory |
|---|---|---|---|
| schematic | schematic | 25 s | 746 MB |
| extracted | schematic | 58 s | 759 MB |
| extracted | extracted | 122 s | 774 MB |

- The time is set by the parasitics. The array's RC network doubles it, and the switches' RC doubles it again.
- The memory is set by the transistor count, not by the array. An operating point of the array alone takes 79 MB, and one of the 24 schematic switches alone takes 743 MB. The sky130 model library defines the binned `.model` cards inside each transistor subcircuit (48 of them for `nfet_01v8`), so ngspice keeps a copy for every instance, about 0.66 MB per transistor. The plan's 122 MB cannot be reached with 1,008 transistors.

## What this means for CI

We scale the measured run by simulated time, at about 10 s of setup plus 0.86 s per simulated ns, and assume the benches are the size of this deck:

| Bench | Runs | Time a run | CPU time |
|---|---|---|---|
| linearity | 3 corners + 40 Monte Carlo samples, about 300 ns each | 4.5 min | 194 min |
| codes | 60 conversions of 130 ns | 2.0 min | 122 min |
| total | | | 316 min |

- On 8 cores the two benches take at least 40 minutes if their runs are spread evenly over all cores. That leaves about 20 minutes of a 60-minute CI for everything else. Eight runs at once need about 6.2 GB, which is well inside 24 GB.
- On 2 cores they take at least 158 minutes. That is over the 60-minute target and also over CI's own 120-minute limit. To fit 60 minutes on 2 cores, the benches must be cut to about 100 CPU minutes, about a third of the plan (for example, fewer Monte Carlo samples or conversions per CI run).
- The layout and the extraction are negligible at these sizes.

## Not measured

- The linearity and codes benches themselves, which do not exist yet. Their times above are extrapolated from one 130 ns run.
- The ss_cold and ff_hot corners and Monte Carlo runs. Only tt was simulated, and mismatch sampling may add setup time.
- More than two concurrent runs. We were limited to two cores, so the 8-core figure assumes no slowdown from shared caches or memory bandwidth.
- Whether `signoff` spreads a bench's corners and samples over several cores. If it runs them one at a time, the 8-core figure is the same as the single-core one.
- DRC, LVS and the rest of `signoff run` on the real array, and the project's own tests.
- A machine with 2 cores. That row is arithmetic.

## Real cdac_array

The real array holds 1,024 active units (1,023 in 24 slices and the termination unit `bt`) and 132 dummies on `vss`, so it has the same 1,156 MiM devices as the throwaway array. Its RC extraction is smaller, with 6,280 resistors and 967 capacitors against 14,828 and 408.

The deck `scripts/budget/tran130_array.sp` follows `tran130.sp`:

- One extracted `cdac_switch` drives each of the 24 slice nets, and the slices of group k share `en<k>` and the group's sel. `bt` is tied to vcm and `vss` to ground.
- The top plate is held at vcm by an ideal switch for 10 ns, with every enable low. Group k is then enabled 0.2 ns into slot k (slot k runs from 10k to 10k + 10 ns).
- sel is high in odd steps and low in even ones. This is a fixed pattern, not a comparator decision, so the top plate does not settle back to vcm.
- The analysis is `.tran 0.1n 130n` with `.options klu`, no maximum step and one thread, on the tt models. The top-plate voltage at the end of every slot is written to the log by `.meas`.

`scripts/budget/run.sh` now ends with these steps. It needs `make layouts` first, because it takes the array from `build/sky130A/cdac_array.gds`. The figures below come from `taskset -c 2 scripts/budget/run.sh` at commit 1437b1f.

| Item | Measured | Throwaway figure | Command |
|---|---|---|---|
| RC extraction and match | 11.1 to 11.9 s in three runs, 171 MB | 5.5 s, 152 MB | `/usr/bin/time -v signoff extract signoff/cdac_sky130.toml cdac_array` |
| 130 ns transient, KLU | 104 s, 768 MB | 122 s, 774 MB | `cd build/budget && /usr/bin/time -v ngspice -b ../../scripts/budget/tran130_array.sp` |
| of which setup | 7.6 s | about 10 s | |
| of which analysis | 96 s (1,415 accepted time points, 4,526 iterations) | 112 s | |

Earlier runs agree:

- At 709ca7b, with the layout changes of b32b60a in the working tree, three extractions pinned to one core took 10.1, 10.3 and 12.9 s. The extracted netlist was the same file as at 1437b1f.
- The transient took 100 s alone on one core. Two copies run together on two cores took 111 and 115 s, so concurrent runs were 10 to 15% slower this time.
- A variant with sel low from step 2 on, which brings the top plate back to vcm, took 111 s beside the second copy. The switching pattern hardly changes the cost.

The run is sane. Step 1 lifts the top plate from 0.900 V to 1.338 V, which is 97% of the ideal 0.45 V, and step 2 pulls it down to 1.127 V. The deck ends at 1.190 V, and the variant ends 0.9 mV above vcm, about the step of one unit.

The transient is about 15% faster than on the throwaway array because the array's RC network is smaller. The memory is the same, since it is set by the 1,008 transistors of the switches.

### What this means for CI

We scale as before, now at 7.6 s of setup plus 0.74 s per simulated ns:

| Bench | Runs | Time a run | CPU time |
|---|---|---|---|
| linearity | 3 corners + 40 Monte Carlo samples, about 300 ns each | 3.8 min | 164 min |
| codes | 60 conversions of 130 ns | 1.7 min | 104 min |
| total | | | 268 min |

- On 8 cores the two benches take at least 34 minutes, or about 39 minutes with the 15% slowdown seen with two concurrent runs. That fits a 60-minute CI with about 20 minutes for everything else. Eight runs at once need about 6.1 GB.
- On 2 cores they take at least 134 minutes. That does not fit 60 minutes, nor CI's own 120-minute limit. To fit 60 minutes on 2 cores, the benches must be cut to about 100 CPU minutes, a little over a third of the plan (for example, 3 corners with 10 Monte Carlo samples and 30 conversions).
- The extraction of the array takes 11 s and is negligible.

### Not measured on the real array

- The linearity and codes benches, which do not exist yet. Their times are extrapolated from one 130 ns run.
- The ss_cold and ff_hot corners and Monte Carlo sampling. Only tt was simulated.
- The comparator, the SAR logic and the reference buffers. The references and enables are ideal sources and the top plate drives no load, so benches that contain those blocks will be slower and larger.
- More than two concurrent runs, whether `signoff` spreads a bench's runs over several cores, and a machine with 2 cores.
- DRC, LVS and the rest of `signoff run` on the array, apart from the match inside `signoff extract`.

## Benches on the extracted cdac

With the logic moved into one `cdac_driver` a group, `cdac` holds 480 transistors (24 switches of 8 and 12 drivers of 24), against 1,008 before. Its RC extraction holds 1,156 MiM units, 12,799 resistors and 8,898 capacitors.

The faster return to vcm raised this to 540 (24 switches of 9 and 12 drivers of 27), against a ceiling of 560. The measurements below were made at 480.

| Item | Measured | Target | Command |
|---|---|---|---|
| RC extraction of `cdac` | 30.9 s, 237 MB | | `taskset -c 0 signoff extract signoff/cdac_sky130.toml cdac` |
| one 140 ns conversion, tt, one core | 40.2 s, 389 MB (31.7 s of analysis) in the first run; 21 to 40 s, median 28.6 s, in 21 runs under load (section Extracted cdac) | 18 s, 450 MB | `HOME=build/budget OMP_NUM_THREADS=1 /usr/bin/time -v taskset -c 0 ngspice -b scripts/budget/tran140_cdac.sp` |
| one 13-state weight run (the linearity command), tt, alone on one core | 32 s, 388 MB | 12 s | `signoff sim signoff/cdac_sky130.toml linearity --corner tt` |
| the linearity bench, 3 corners and 40 samples | 7 min 13 s | | `taskset -c 6,7 signoff sim signoff/cdac_sky130.toml linearity` |
| the bbm_charge bench, 3 corners of 1 us | 4 min 25 s, 385 MB a run | | `taskset -c 6,7 signoff sim signoff/cdac_sky130.toml bbm_charge` |
| whole `signoff run`, cdac_sky130 | 6 min 44 s, 622 MB | | `taskset -c 4-7 signoff run signoff/cdac_sky130.toml` on main |
| whole `.ci/run` on a clean clone, 4 cores | 7 min 13 s, 600 MB | 60 min | `env -i PATH=$PATH HOME=/nonexist taskset -c 4-7 bash .ci/run` |

The memory target is met and the time targets are not. The conversion deck (`scripts/budget/tran140_cdac.sp`) samples `top` at vcm for 20 ns and then enables one group a slot, with sel high in odd steps. With `.options acct` it took 429 accepted and 66 rejected time points and 1,832 iterations, of which the matrix factor took 13.1 s and the matrix load 10.0 s. The weight run spends about 7 s in setup and one operating point before its 13 `.ac` points. Inside a `signoff run` the weight runs took 14 to 25 s of ngspice each, because several ran at once.

The conversion is the input to the codes bench, which runs 20 conversions back to back, one run a corner. At 23 to 40 s a conversion that run takes 8 to 13 minutes, which sets the time of a whole CI on 8 cores.

## Extracted cdac

One conversion on the RC-extracted `cdac` is the unit of the codes bench, and its target is 18 s and 450 MB on one core. We measured where its time goes with `scripts/budget/tran140_cdac.sp` (tt, KLU, `.tran 1n 140n`, no maximum step) on the extraction of main at 2a60506, and tried layout changes and ngspice settings against it. Each run was

    taskset -c 0 signoff extract signoff/cdac_sky130.toml cdac
    HOME=build/budget OMP_NUM_THREADS=1 /usr/bin/time -v taskset -c N ngspice -b DECK

with `set ngbehavior=hsa` and `set num_threads=1` in `build/budget/.spiceinit` and `.options klu acct` in the deck. Every deck and netlist of this study was kept under `build/`.

Other sessions were running on cores 4 to 7 throughout, and the same deck took anywhere from 21 to 40 s. The matrix load alone moved from 4.3 to 12.5 s between repeats with identical iteration counts, so the load phase is bound by the shared cache rather than by arithmetic. We therefore ran every variant at least twice in batches of four on cores 0 to 3 with the baseline in each batch, and measured small effects in pairs, each variant started together with the baseline, six pairs a variant. The iteration counts, time points and matrix sizes below do not depend on the load.

### Baseline

| Item | Figure |
|---|---|
| Extracted netlist | 480 transistors, 1,156 MiM units, 12,789 resistors, 8,617 capacitors (four extractions, same counts) |
| Time, memory | 21 to 40 s, median 28.6 s in 21 runs, 389 MB |
| Setup | 4.7 to 6.5 s of netlist and model loading through `.lib sky130.lib.spice tt`, 1.2 s of expansion and parsing |
| Analysis | 428 accepted and 63 rejected time points, 1,814 iterations |
| Matrix | 7,884 equations, 66,241 entries and 135,000 to 140,000 of fill-in |
| Slot ends of `top` | 0.900000, 1.337614, 1.127449, 1.224006, 1.168424, 1.200055, 1.182102, 1.193216, 1.187231, 1.190650, 1.188942, 1.190646, 1.189796 V |

Magic names the nodes in a different order in each extraction, and that alone moved the fill-in by 3 % and the slot ends by up to 0.007 mV.

The resistors by net are 3,220 on the 25 slice nets (191 to 209 on each group-1 slice), 2,950 on `top`, 2,949 on vss, 1,904 on vdd, 588 on the 48 gate nets, 408 inside the drivers, 356 on vcm, 216 on en and sel, 129 on vrefp and 69 on vrefn. By place, the array holds 6,293 (2,939 of `top`, 636 of vss), the 12 drivers 3,901 (1,637 of vdd and 1,553 of vss), the 24 switches 1,172 (320 of vcm) and the top-level wiring and the cell edges the other 1,420. Extracted alone, `cdac_array` has 6,280 resistors and 967 capacitors, `cdac_switch` 80 and 153 and `cdac_driver` 328 and 311. Every capacitor joins two nets, 2,381 pairs of them, and the 197 pairs with vss land on the vss port, which is the bench's ground.

### Where the time goes

The first group of decks swaps the extracted `cdac` for `cells/sky130A/cdac.spice` with each of `cdac_array`, `cdac_switch` and `cdac_driver` taken either from `cells/sky130A/` or from its own extraction (`signoff extract signoff/cdac_sky130.toml CELL`). The second group edits the flat netlist. These edits drop parasitics and are diagnostics only.

| Deck | Time, two rounds (s) | Against baseline | Load (s) | Factor (s) | Matrix entries | Largest slot-end change (mV) |
|---|---|---|---|---|---|---|
| flat extracted `cdac` (baseline) | 31.6, 28.3 | 1.00 | 9.0 | 11.3 | 201,114 | 0 |
| all schematic | 6.2, 6.3 | 0.21 | 1.3 | 0.2 | 16,082 | 12.0 |
| array extracted, the rest schematic | 12.8, 9.3 | 0.37 | 2.6 | 1.7 | 66,904 | 0.065 |
| switches and drivers extracted, array schematic | 13.8, 9.8 | 0.39 | 4.2 | 1.3 | 78,046 | 12.7 |
| each cell extracted alone, no top-level parasitics | 20.7, 15.1 | 0.59 | 7.0 | 3.1 | 132,320 | 0.080 |
| vdd and vss resistors shorted | 18.6, 17.9 | 0.61 | 4.9 | 5.7 | 131,526 | 0.063 |
| vdd, vss, vcm, vrefp and vrefn resistors shorted | 19.9, 15.9 | 0.60 | 6.4 | 3.9 | 104,216 | 0.067 |
| driver vdd and vss resistors shorted | 27.5, 21.5 | 0.81 | 7.5 | 8.2 | 162,024 | 0.072 |
| `top` resistors shorted | 25.4, 23.6 | 0.82 | 7.7 | 7.8 | 158,248 | 0.003 |
| slice resistors shorted | 22.7, 17.1 | 0.66 | 6.6 | 5.0 | 133,076 | 0.052 |
| gate, en, sel and driver-internal resistors shorted | 21.0, 21.8 | 0.72 | 6.8 | 6.4 | 144,270 | 0.063 |
| resistors of the top-level wiring shorted | 18.0, 18.2 | 0.60 | 6.6 | 3.3 | 110,044 | 0.057 |
| capacitors between two cells moved to vss | 22.9, 24.4 | 0.79 | 8.2 | 4.4 | 147,826 | 0.041 |
| resistors above 100 kohm dropped (1,513) | 29.4, 25.1 | 0.91 | 8.6 | 10.1 | 190,906 | 0.001 |
| each net's coupling on one of its nodes | 15.8 (median of four) | 0.69 | 4.5 | 3.9 | 144,182 | 0.012 |

Every deck took 370 to 390 MB, so memory is set by the transistors and meets its target.

- About half of the analysis comes from parasitics that only the flat extraction has. With each cell extracted alone the run takes 15 to 21 s. The slot ends hardly depend on the switches, the drivers and the top-level wiring, which moved them by 0.065 mV when drawn as schematics next to the extracted array.
- The number of resistors is not what costs. Replacing every net's resistors by a spanning tree over the same nodes (5,256 resistors, wrong values) made the run slower, because the matrix grew. Dropping the 1,513 resistors above 100 kohm, which the reduction leaves between distant nodes, gained 9 %.
- The fill-in is the cost. The extracted netlist spreads the capacitance of each net over up to four of its nodes, and a coupling capacitor between two nets becomes up to four capacitors between their pieces. The pieces of a slice lie in the array, those of a gate net in its driver and rails, so about 8,100 capacitors between 2,184 net pairs tie distant cells together into a dense block of a few hundred nodes. Moving each net's coupling onto one of its own nodes cuts the factor time from 9.8 to 3.9 s and the run by 31 %, and the slot ends move by 0.012 mV.
- No single class of parasitics dominates. Shorting the supplies, the slices or the top-level wiring each gains 30 to 40 %, and grounding any one class of coupling (slice to slice, gate to slice, rails over the drivers, en and sel across columns, any one pair of cell kinds) removes at most a third of the factor work in a minimum-degree count of the fill.

### Layout changes tried

The changes that cut resistors without touching the array were drawn, extracted and run in pairs against the baseline. None gained more than the spread between repeats, so none was kept, and the layout of main is unchanged. The top-to-slice coupling stayed at 1.6396 to 1.6444 fF a unit in every variant.

| Change | Resistors | Time against baseline | Largest slot-end change (mV) | Kept |
|---|---|---|---|---|
| tap contacts of the switch and driver strips at most 10 um apart | 10,741 | 0.98 | 0.013 | no |
| the same at most 5 um apart | 11,123 | 0.96 (two rounds) | 0.016 | no |
| tap contacts only at the two ends of each strip | 10,510 | 0.96 | 0.015 | no |
| no supply straps above the columns | 12,699 | 1.00 | 0.003 | no |
| guard-ring contacts at most 10 um apart, with the 10 um taps | 10,698 | not run | | no |

- A tap strip with a contact row extracts as a ladder, and the reduction joins every device terminal on it. With contacts only at the strip ends a driver's supply resistors fall from 260 to 81, but the terminals stay, and so does the time.
- A coarser top-plate mesh cannot gain more than shorting `top` (0.82), because every unit keeps its own top-plate terminal, and the spanning-tree test above shows that fewer `top` resistors over the same terminals do not help.
- The array's vss (shield planes, guard ring and dummies) costs nothing measurable. Shorting it left the time and the fill unchanged.

### ngspice settings

| Setting | Time against baseline | Largest slot-end change (mV) |
|---|---|---|
| the model files that sign-off includes at tt instead of `.lib sky130.lib.spice tt` (`scripts/budget/tran140_cdac_models.sp`) | 0.87, loading 4.7 to 6.5 s down to 1.4 to 1.9 s | 0 |
| `.options bypass=1` | 0.96 | 0.003 |
| both | 0.86 | 0.003 |
| `set ng_nomodcheck` in `.spiceinit` | 0.94 (two rounds) | 0 |
| `.save v(top)` | 0.98 | 0 |
| `.options pivrel=1e-5` | 1.06 (one round) | 0 |
| `.options pivrel=1e-1` | 1.18 (one round), 20,000 more entries | 0 |

None moves a slot end by more than 0.04 mV. ngspice 45 offers no KLU setting besides the choice of `klu` or `sparse`, and Sparse 1.3 was four times slower on the throwaway array (section Results). Sign-off's own bench runs already include only these model files, so a conversion inside a bench costs what the second deck costs.

### Final figures

| Deck | Time | Memory |
|---|---|---|
| `scripts/budget/tran140_cdac.sp` | 21 to 40 s, median 28.6 s (21 runs) | 389 MB |
| `scripts/budget/tran140_cdac_models.sp` | 20.6 to 25.5 s, median 23.3 s (19 runs) | 385 MB |

Both ran as `HOME=build/budget OMP_NUM_THREADS=1 /usr/bin/time -v taskset -c N ngspice -b DECK` on cores 0 to 3, on the extraction of 2a60506. The target of 18 s is not met.

### Open

- The remaining 20 s is analysis, and no layout change tried reached it. The largest lever is how the sign-off extraction spreads coupling over up to four pieces a net, which is the tool's and not ours. With one piece a net the run took 31 % less, which would put the second deck near 16 s (arithmetic, not run).
- Sign-off accepts the project's own extraction (`extracted = "path"`) if it matches the schematic and holds at least half of Magic's capacitance. A reduction of our own would then be product code with its own tests, and we have not tried it.
- The weight run (13 `.ac` points) and the ss_cold and ff_hot corners were not studied.
- The figures depend on what runs on the other cores. With eight runs at once in CI the load phase will be slower than measured here.

## Codes bench in runs of four

The CI run on record, at 4113f12 (the code of 24b9a00), failed after 4,801 s. Its spec group passed,
but the fault `step2_switch_to_group3_codes` had not finished after 60
minutes: a fault simulates its row's three corners one after the other, and
the codes bench then took about 25 minutes a corner. The same commit on a
clean clone here took 87 min 40 s with the same time-out.

Three changes to the bench brought a corner to about 15 minutes, and the
fault to about 4 minutes a corner:

- XSPICE cuts trtol from 7 to 1 in any deck with an A device. The deck now sets
  `xtrtol=7`, the value of every bench without A devices.
- The clock had 10 ps edges and fell mid-slot. It now has 50 ps edges and falls
  0.1 ns after it rises, together with the sequencer's outputs.
- The 20 conversions run four to a transient, and the bench stops after a
  transient that holds a code off the model. The fault stops after the first
  four conversions at every corner.

We measured the first two on three conversions cut from the deck of the CI
run at tt (`ngspice -b`, one core each, two or three decks at once):

| Deck | Time points | Time |
|---|---|---|
| as in CI (trtol 1, old clock) | 3,921 | 188 s |
| trtol 7 | 2,639 | 147 s |
| trtol 7 and the new clock | 2,210 | 110 s |

The whole bench in runs of four, on the extraction of 24b9a00 through
`tests/cdac_env.tcl`, with the four runs at once on cores 2 to 5:

| Corner | trtol 1 | trtol 7 |
|---|---|---|
| tt | 1,418 s | 931 s |
| ss_cold | 1,448 s | 912 s |

Both gave the same 20 codes at both corners. With trtol 7 the step figures
moved by at most 0.025 LSB (step 3 at ss_cold), by at most 0.0044 LSB at steps
10 to 12, and by 0.16 LSB at step 1 at ss_cold, where the limit is 10 LSB. The
stand-in test now reads 0.031 LSB at step 2 where its bar is 0.01 LSB, and is
listed as `laccell:miss:codes_standin_step2`.

## Whole CI

Each run is `.ci/run` on a clean clone with `env -i PATH=$PATH HOME=/nonexist`,
timed by `/usr/bin/time -v`, with the cores set by `taskset`.

| Commit | Cores | Total | make test | spec | faults | Verdict |
|---|---|---|---|---|---|---|
| 24b9a00 | 8 | 87 min 40 s | 420 passed | 1,594 s | 3,606 s, one time-out | FAIL |
| b21bfe6 | 2 (0 and 1) | 57 min 18 s | 425 passed | 2,590 s | 780 s | PASS |
| b21bfe6 | 6 (2 to 7) | 35 min 51 s | 425 passed | 1,007 s | 1,073 s | PASS |
| 92eaced | 2 (0 and 1) | 56 min 11 s | 483 passed | 2,421 s | 782 s | PASS |
| 92eaced | 6 (2 to 7) | 34 min 48 s | 483 passed | 1,184 s | 736 s | PASS |

At 92eaced `.ci/run` also signs off `signoff/cdac_sg13g2.toml` (about 1
minute on 2 cores) and runs the KLayout LVS of the four ihp-sg13g2 cells
(5 s a cell). The two runs at 92eaced ran at the same time, and two more runs
of this project used cores 4 to 7 for part of it.

The 6-core run shared its cores with three other runs of this project
that drew and signed off ihp-sg13g2 cells. In both runs at b21bfe6 one of
them ran a Magic extraction that held 8 to 9 GB, and one transient
of four conversions at ff_hot took 9 minutes against about 3 at the other
times.

On 2 cores the spec group is set by the codes bench. Its three corners take
about 16 minutes each, two at once, and the linearity bench (43 runs of about
20 s) and bbm_charge (three runs of about 2 minutes) fill the rest. The
faults group is set by `step2_switch_to_group3_codes`, three corners of one
transient each. With about 4 minutes to spare on 2 cores, the ihp-sg13g2
linearity and codes benches cannot be added to CI as they are: at the
sky130A figures they would add about 60 CPU minutes.

### Both kits

From 483a2d0 on, `make signoff` starts every configuration at once and
each `signoff run` keeps as many runs going as it sees cores, so on 6 cores
twelve ngspice runs share them. Each configuration's spec and faults times
are given in the table below.

| Commit | Cores | Total | make test | sky130A spec, faults | ihp-sg13g2 spec, faults | Verdicts |
|---|---|---|---|---|---|---|
| 9ce86e1 | 6 (0 to 3, 6 and 7) | 49 min 40 s, 603 MB | 572 passed | 1,688 s, 726 s | 1,863 s, 929 s | PASS, OPEN |
| f0bbc1e | 2 (0 and 1) | ended after 85 min, still in both spec groups | 582 passed | not finished | not finished | none |
| d6356cb | 8 | 80 min 26 s, 603 MB, exit 1 | 582 passed | 2,229 s, 1,054 s | 2,729 s (codes time-outs), 1,847 s | PASS, FAIL |
| 09c1104 | 8 | 58 min 47 s, 602 MB, exit 0 | 591 passed | 1,960 s, 894 s | 2,151 s, 1,105 s | PASS, PASS |
| cee3a21 | 8 | 49 min 34 s, 602 MB, exit 0 | 592 passed | 1,843 s, 540 s | 2,074 s, 615 s | PASS, PASS |
| fede922 | 2 (0 and 1) | 1 h 56 min 46 s, 623 MB, exit 0 | 592 passed | 5,853 s, 836 s | 6,033 s, 869 s | PASS, PASS |
| e74ce89 | 8 | 50 min 21 s, 603 MB, exit 0 | 592 passed | 2,056 s, 599 s | 2,304 s, 585 s | PASS, PASS |

In that run a codes corner of the ihp-sg13g2 `cdac` took 1,814 s (tt) and
1,840 s (ff_hot), against 1,139 s with the other configuration not running,
and its ss_cold corner stopped after one transient (550 s) because its codes
were off the model. A weight run took 54 to 99 s, median 83 s. The two
configurations run one after the other would have taken about 61 minutes on
the same cores (29 and 32 minutes in the runs before). Cores 4 and 5 held
another run of this project throughout.

The run at f0bbc1e on 2 cores, with the eight-finger switch and the codes
runs at once, passed `make test` in about 4 minutes and was ended after
85 minutes, with both spec groups still running: the sky130A linearity
bench had 20 of its 43 run folders, the ihp-sg13g2 one 10, and the
ihp-sg13g2 codes bench at ss_cold was still in its first transient. So
`.ci/run` does not end within 60 minutes on 2 cores, and it is listed as
`laccell:miss:ci_time`. On 2 cores the time is set by the CPU time of
both kits' benches, which the codes runs at once do not change.

In the run at d6356cb on all 8 cores, with nothing else running, the three
ihp-sg13g2 codes corners started at minute 3 of sign-off and reached the
bench's 40-minute time-out with their last four transients still running.
Each first transient had taken 26 to 31 minutes (11 minutes alone on a
core), because the sky130A codes corners ran their four transients at once
from minute 16, and the load average stood at 16 to 23 on 8 cores. The
codes runs at once shorten a corner when cores are free, but both
run took 20,474 s of user CPU time, 43 minutes of 8 cores if perfectly
packed, of which the three timed-out corners wasted part. The faults group
of ihp-sg13g2 then failed `step2_switch_to_group3_codes`, because the clean
codes row had no value. So the length is set by the order in which the
runs get the cores as much as by their sum: the ihp-sg13g2 codes corners
are the longest chain and were started with the rest. `.ci/run` does not
end within 60 minutes with a passing ihp-sg13g2 sign-off on 8 cores either,
and
`laccell:miss:ci_time` lists it.

At 09c1104, with the couplings under 1 fF split to ground in the codes and
linearity runs (section Small couplings split to ground), the whole run
on a clean clone, all 8 cores and nothing else running, took 58 min 47 s
and passed: the layouts and make test took the first 3.5 minutes, sign-off
most of the rest (both configurations SIGNOFF PASS), and the KLayout LVS
and the rules check under a minute at the end. User CPU time was 18,252 s,
against 20,474 s at d6356cb. Every codes corner of both kits ended its four
transients at once between minutes 29 and 36 of the run, with the load
average at about 30 from minute 19 to minute 29. The ihp-sg13g2 faults
group then took 1,105 s, most of it the fault
`step2_switch_to_group3_codes`, which `signoff` runs on one core, corner
after corner: a weight run and a transient of four conversions, 6.6
minutes at tt. On 2 cores the same CPU time is at least 152 minutes, so
`.ci/run` stays over 60 minutes there; it was not run whole on 2 cores.

From the commit after 09c1104, the first run of the codes bench holds two
conversions in place of four, and the other 18 run four to a transient, five
transients at once. The fault shows in conversion 2 on both kits (501 or
521 against 511 at every corner in the run at 09c1104), so each faulted
corner takes a run of two conversions, and a clean corner a run of two
before the runs of four.

At cee3a21 the whole run on a clean clone, all 8 cores and nothing else
running, took 49 min 34 s and passed, with 16,387 s of user CPU time. The
layouts and `make test` took the first 4 minutes. The ihp-sg13g2 codes
corners ended after 26 to 27 minutes of sign-off, and its bbm_charge bench,
which `signoff` starts after the 40 linearity samples, ended 7.5 minutes
later (ss_cold). The ihp-sg13g2 faults group then took 615 s against 1,105
s at 09c1104, and the load average stayed at 1 to 3 through it. The
ihp-sg13g2 figures moved by at most 0.003 LSB from those at 09c1104 (dnl
0.2504, inl 0.161, settle_step11 0.380), and bbm_charge read 1.52 against
1.51.

At fede922 and e74ce89, `.ci/run` built the layouts of both kits first and
ran `make test` beside `make signoff`. On 8 cores at e74ce89 the run took
50 min 21 s against 49 min 34 s at cee3a21. Sign-off started 3 minutes
earlier, but the ihp-sg13g2 codes corners ended 30 minutes into sign-off
against 26 to 27, and the user CPU time rose from 16,387 to 18,395 s. The
gain did not show, so the commit after e74ce89 runs the tests before
sign-off again.

At fede922 under `taskset -c 0,1` on a clean clone, with nothing else
running, the whole run took 1 h 56 min 46 s and passed, with 13,596 s of
user CPU time, 17 % less than at cee3a21 on 8 cores, where the load average
reached 40. Each configuration kept two runs going and each codes bench five
transients. The six codes corners ended between 39 and 65 minutes into the
run, all inside the bench's 40-minute time-out, the linearity samples and
bbm_charge took the next 40 minutes, and the faults groups the last 15. On
2 cores `.ci/run` therefore takes about twice the 60 minutes, as the CPU
time predicts, and stays listed as `laccell:miss:ci_time`.

### Codes runs at once

From dc487d3 on, the codes bench runs its first four conversions alone and,
when they match the model, the other sixteen as four transients at once
(`cdacbench::simulate_all`). A corner then takes the time of the weight run
and two transients where it took five, and the CPU time is unchanged. A
corner that fails in its first run, and the fault
`step2_switch_to_group3_codes`, stop after that run as before.

The change was needed by the eight-finger switch of bc7c111 (804
transistors in `cdac`). In `signoff run signoff/cdac_sg13g2.toml` at bc7c111
on cores 2 to 7, with the bench still running its transients one after the
other, every codes corner passed the bench's 40-minute time-out after four of
its five transients (8 to 11 minutes each), and the spec group ended after
2,427 s with no codes figures. The same configuration at f0bbc1e, with the
runs at once, gave all three corners (20 codes each) inside the time-out,
on three cores for the first 28 minutes and six after, shared from the 47th
minute with the four crossing runs of doc/crossings.md. Its spec group took
4,761 s. That run was ended in its faults group, so it gives no faults time.

One transient of four conversions at tt from that run took 650 s of CPU
(10 min 51 s) by itself on core 2, while other runs of this project used the
other cores. A deck of one conversion cut from it took 167 s with
`rusage all`: 8,558 equations, 66,989 non-zeroes and 175,369 of fill-in, 773
accepted time points and 2,892 iterations, of which the KLU factorisations
took 121 s of the 155 s transient. `scripts/budget/tran140_cdac_sg13g2.sp`
on the same extraction took 87 s (416 time points, 62 s factoring), against
32.1 s on the 684-transistor extraction of 483a2d0 in the section below.
Without the 144 compensating NMOS it took 65 s (42 s factoring). The
architecture's target is 18 s a conversion.

### Small couplings split to ground

The codes and linearity benches now simulate a copy of the extracted
netlist in which every coupling capacitor under 1 fF between two nets other
than top, vdd, vss, vcm, vrefp and vrefn is split into two capacitors of the
same value, one from each net to ground (`::cdacbench::decouple`). Each node
keeps its total capacitance. The capacitance sums of the linearity bench
still read the netlist as extracted.

The couplings of the extracted `cdac` tie the slice, gate and driver wiring
into a mesh, and KLU fills that mesh in heavily. The table gives
`scripts/budget/tran140_cdac_sg13g2.sp` with `acct` on the extraction of
`signoff extract signoff/cdac_sg13g2.toml cdac` at 9fc2931 (9,064 couplings
between two nets other than vss), each netlist changed by a script, at tt,
each run on one core:

| Netlist | Fill-in non-zeroes | Iterations | Factoring | Analysis |
|---|---|---|---|---|
| as extracted | 179,131 | 1,610 | 75.8 s | 100.6 s |
| every coupling removed | 70,953 | 1,681 | 6.8 s | 21.8 s |
| couplings to the slice nets removed | 130,791 | | 19.4 s | 39.6 s |
| couplings to the gate nets removed | 123,651 | | 28.6 s | 47.1 s |
| 3,678 couplings under 0.1 fF split | 134,257 | 1,609 | 32.3 s | 50.4 s |
| 5,312 couplings under 1 fF split | 115,635 | 1,612 | 11.2 s | 29.3 s |
| all 6,292 couplings between other nets split | 92,879 | 1,563 | 6.9 s | 25.7 s |

Other runs of this project held one to seven of the other cores, and the
time of a run depends on them: the deck with the couplings under 1 fF
split took 23 to 24 s of factoring in four copies at once on cores 4 to 7
while four more runs held cores 0 to 3, against 11.2 s in the table. A
full netlist ran from 67 to 84 s of factoring in other runs.

The split changes the top plate by far less than the time step does. With
`trtol=1` in both runs, the top plate at the 13 slot ends of the full
netlist and of the netlist with the couplings under 1 fF split differed by
at most 0.2 uV (0.0003 LSB), while `trtol=1` against the default of 7 on the
full netlist moved it by up to 51 uV. The 13 states of the linearity deck
(the first run of the codes bench at tt) read the same to 1e-7 of each
state, in 54 s against 107 s. On the sky130A extraction at 9fc2931, the
split took 4,644 couplings, and `scripts/budget/tran140_cdac.sp` took 38.5
s of analysis against 59.9 s (fill-in 112,252 against 137,066), with the
slot ends the same within 3 uV.

The codes bench at ss_cold, `signoff sim -j 1 --corner ss_cold
signoff/cdac_sg13g2.toml codes` at 9fc2931, as it was on cores 0 to 3 and
with the split on cores 5 to 7, the two runs at the same time:

| | As extracted | Couplings under 1 fF split |
|---|---|---|
| codes | 20 of 20 | 20 of 20 |
| step 1 | 7.047 LSB | 6.833 LSB |
| step 2 | 5.628 LSB | 5.542 LSB |
| step 3 | 0.855 LSB | 0.797 LSB |
| step 4 | 0.943 LSB | 0.945 LSB |
| steps 5 to 12, worst | 0.383 LSB (step 11) | 0.380 LSB (step 11) |
| steps 5 to 12, largest change | | 0.023 LSB (step 9) |
| wall time | 23 min 42 s | 13 min 50 s |
| user CPU time | 3,145 s | 1,535 s |

Steps 1 to 3 end in the middle of their settling at ss_cold, where the
time step moves the figure most; these runs do not tell how much of the
0.21 LSB at step 1 is the time step and how much the couplings, and the
figure stays 3 LSB under its limit of 10 LSB either way.

## ihp-sg13g2 against sky130A

One run on one core each, at tt, on the extracted `cdac_switch` of each kit:

| Run | ihp-sg13g2 | sky130A |
|---|---|---|
| switch_ron deck, ngspice alone | 0.26 s, 20.6 MB | 0.29 s, 39.3 MB |
| `signoff sim CONFIG switch_ron --corner tt --samples 0` | 1.60 s, 107 MB | 2.39 s, 108 MB |
| 140 ns transient of 12 drivers and 24 switches (540 transistors, schematic, array as capacitors) | 5.22 s, 64.5 MB, 438 time points | 2.83 s, 407 MB, 417 time points |

An ihp-sg13g2 transistor costs about 0.08 MB against 0.68 MB on sky130A, and
about twice the CPU time for the same number of time points.

The first ihp-sg13g2 `cdac`, with 540 transistors (RC extraction by
`taskset -c 4 signoff extract signoff/cdac_sg13g2.toml cdac`, 18.9 s and
151 MB: 1,156 MiM units, 7,912 resistors and 9,550 capacitors), was run at tt
on core 4 alone, each ngspice deck once more by itself from its run folder:

| Run | Time | Memory |
|---|---|---|
| one 13-state weight run, ngspice alone | 41.8 s | 94.9 MB |
| vcm_return deck, ngspice alone | 9.2 s | 99.6 MB |
| bbm_charge deck (1 us), ngspice alone | 2 min 44 s | 91.0 MB |
| `scripts/budget/tran140_cdac.sp` with the kit's tt models, 1.2 V | 34.4 s (32.5 s of analysis) | 90.9 MB |

### Operating point on the PSP models

Every operating point of the ihp-sg13g2 `cdac` started with 100 Newton
iterations that did not converge, printed singular-matrix warnings and then
finished by dynamic gmin stepping, 175 iterations in all against 28 on
sky130A. ngspice's `noopiter` option starts with the gmin steps, which took
74 iterations. On the weight run of that extraction (one core, ngspice
alone, the deck of the linearity bench at tt), the CPU time fell from 40.6 s
to 29.7 s and the 13 states printed the same 12 digits. On sky130A the
option would turn 28 iterations into 59, so only `signoff/cdac_sg13g2.toml`
sets it (`[spice] options`). A shunt of 1 Tohm on every node
(`rshunt=1e12`) did not stop the gmin stepping (38.0 s), and with the shunt
a Newton limit of 400 iterations made the run slower (74.9 s).

### The cdac of 684 transistors

At 483a2d0 the switch had 15 transistors (three PMOS fingers on the Vcm gate
and four compensating NMOS on vcm), so `cdac` held 684 transistors, 1,156 MiM
units, 8,989 resistors and 9,562 capacitors after extraction. The figures of
this section were taken on that extraction. The switch now has 20 (eight
NMOS fingers on the Vcm gate and six compensating NMOS), 804 in `cdac`.

One run each on one core, ngspice alone, at tt, on that extraction
(`OMP_NUM_THREADS=1 taskset -c N ngspice -b DECK`, with the start-up file
that sign-off writes, on cores 6 and 7 while a sign-off run used one other core):

| Run | ihp-sg13g2 | sky130A (section Extracted cdac) | Target |
|---|---|---|---|
| one 13-state weight run (the linearity bench's deck) | 29.8 s, 109 MB | 24.2 s (the deck of the CI run at 842b8b2, on core 7 the same day) | 12 s |
| one 140 ns conversion (`scripts/budget/tran140_cdac_sg13g2.sp`, noopiter) | 32.1 s, 101 MB | 20.6 to 25.5 s, median 23.3 s, 385 MB | 18 s |

The conversion moves `top` from 0.600 V to 0.891 V in step 1 (97 % of the
ideal 0.300 V) and ends at 0.793 V, the pattern of the sky130A deck at 1.2 V.

In the sign-off run of `signoff/cdac_sg13g2.toml` at 483a2d0 (with the
pending list of the next commit), on cores 0 to 3, 6 and 7 while another run
held cores 4 and 5, a weight run of the linearity bench took 28 to 45 s
(43 runs), a codes corner of 20 conversions 1,139 s at tt and at ff_hot,
bbm_charge 173 to 181 s and vcm_return 11 s a corner. The spec group took
1,158 s. The ss_cold corner of the codes bench stopped after its first
transient (250 s), as its codes were off the model.

## Machine

| | |
|---|---|
| Date | Thu Dec 24 04:00:54 UTC 2026 |
| Cores (`nproc`) | 8 |
| CPU (`/proc/cpuinfo`) | AMD EPYC |
| Memory | 23 GiB |
| Tools | ngspice-45 (KLU built in), Magic 8.3.629, netgen 1.5.321, signoff 1.6c |

The real array was measured on the same machine and day, from 04:17 to 04:30 UTC. Other developers were working on the machine, which accounts for some of the spread between runs.

The extracted `cdac` and its benches were measured on the same machine on the same day, from 06:40 to 08:00 UTC, with other runs of this project on the other cores.
