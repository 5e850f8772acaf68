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

| Item | Measured | Target | Command |
|---|---|---|---|
| RC extraction of `cdac` | 30.9 s, 237 MB | | `taskset -c 0 signoff extract signoff/cdac_sky130.toml cdac` |
| one 140 ns conversion, tt, one core | 40.2 s, 389 MB (31.7 s of analysis) | 18 s, 450 MB | `HOME=build/budget OMP_NUM_THREADS=1 /usr/bin/time -v taskset -c 0 ngspice -b scripts/budget/tran140_cdac.sp` |
| one 13-state weight run (the linearity command), tt, alone on one core | 32 s, 388 MB | 12 s | `signoff sim signoff/cdac_sky130.toml linearity --corner tt` |
| the linearity bench, 3 corners and 40 samples | 7 min 13 s | | `taskset -c 6,7 signoff sim signoff/cdac_sky130.toml linearity` |
| the bbm_charge bench, 3 corners of 1 us | 4 min 25 s, 385 MB a run | | `taskset -c 6,7 signoff sim signoff/cdac_sky130.toml bbm_charge` |
| whole `signoff run`, cdac_sky130 | 6 min 44 s, 622 MB | | `taskset -c 4-7 signoff run signoff/cdac_sky130.toml` on main |
| whole `.ci/run` on a clean clone, 4 cores | 7 min 13 s, 600 MB | 60 min | `env -i PATH=$PATH HOME=/nonexist taskset -c 4-7 bash .ci/run` |

The memory target is met and the time targets are not. The conversion deck (`scripts/budget/tran140_cdac.sp`) samples `top` at vcm for 20 ns and then enables one group a slot, with sel high in odd steps. With `.options acct` it took 429 accepted and 66 rejected time points and 1,832 iterations, of which the matrix factor took 13.1 s and the matrix load 10.0 s. The weight run spends about 7 s in setup and one operating point before its 13 `.ac` points. Inside a `signoff run` the weight runs took 14 to 25 s of ngspice each, because several ran at once.

The conversion is the input to the codes bench, which runs 20 conversions back to back, one run a corner. At 40 s a conversion that run takes about 13 minutes, which sets the time of a whole CI on 8 cores.

## Machine

| | |
|---|---|
| Date | Thu Dec 24 04:00:54 UTC 2026 |
| Cores (`nproc`) | 8 |
| CPU (`/proc/cpuinfo`) | AMD EPYC |
| Memory | 23 GiB |
| Tools | ngspice-45 (KLU built in), Magic 8.3.629, netgen 1.5.321, signoff 1.6c |

The real array was measured on the same machine and day, from 04:17 to 04:30 UTC. Other developers were working on the machine, which accounts for some of the spread between runs.
