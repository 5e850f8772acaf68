# Corner crossings of the CDAC

The CDAC corners in sign-off are tt, ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 125 C, low R and C). Before the whole `cdac` exists, we
ran the three switch benches once at the crossings of those corners on the
extracted `cdac_switch` and `cdac_unit`. Each line of the table is one call of

    signoff sim signoff/cdac_sky130.toml break_before_make vcm_return switch_ron --corner CORNER --at SETTING

at commit e312991. `--at` replaces the corner's
own temperature or supply.

| corner | setting | step1_loop_ohm | vcm_return_lsb | bbm_gap_ps |
|---|---|---|---|---|
| ss_cold | as defined | 86.99 | 0.0014 | 265.4 |
| ss_cold | temp=125 (slow and hot) | 65.82 | 0.0030 | 298.1 |
| ss_cold | vdd=1.98 | 41.49 | 0.0001 | 175.0 |
| ff_hot | as defined | 42.07 | 0.0368 | 142.5 |
| ff_hot | temp=-40 (fast and cold) | 34.53 | 0.0000 | 118.6 |
| ff_hot | vdd=1.62 (fast and hot at low supply) | 51.92 | 0.0504 | 190.9 |
| tt | temp=-40 | 43.30 | 0.0001 | 173.5 |
| tt | temp=125 | 47.04 | 0.0097 | 206.9 |
| tt | vdd=1.62 | 55.47 | 0.0001 | 227.8 |
| tt | vdd=1.98 | 39.33 | 0.0000 | 162.2 |

Every crossing meets the project's rows (at most 180 ohm, at most 0.5 LSB, at
least 0 ps). The least break-before-make gap is 119 ps, fast and cold. The
crossing of passives against transistors (slow transistors with low R and C,
fast ones with high R and C) was not run, because `--at` does not change the
corner's R and C. The section below runs them on the whole CDAC.

The `break_before_make` bench used here judged the gap inside one driver with
a wire model. It has since been replaced by the `bbm_charge` row, which counts
the crossover charge of every group on the extracted `cdac`.

## The whole cdac

`signoff/crossings/cdac_sky130.toml` includes the sign-off configuration and
adds four corners, so that the crossings of passives against transistors can
be run too. It is not one of the configurations that CI runs. Each corner was
one call of

    signoff sim signoff/crossings/cdac_sky130.toml switch_ron vcm_return linearity bbm_charge codes --corner CORNER --samples 0

on a clean clone of commit 6c59ed5, one core a corner, the four corners at
once. A corner took 18 to 27 minutes, most of it in the codes bench.

| corner | process, vdd, temp, R and C | dnl | dnl_exact | inl | top_parasitic (%) | step1_loop (ohm) | vcm_return (LSB) | bbm_charge (Q_LSB a switch) | codes | method_gap (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.62 V, 125 C, high | 0.2494 | 0.0135 | 0.1658 | 2.486 | 73.40 | 0.0003 | 0.602 | 20 | 0.080 |
| fast_cold_low | ff, 1.62 V, -40 C, low | 0.2494 | 0.0158 | 0.1677 | 3.287 | 49.64 | 0.0000 | 0.897 | 20 | 0.0024 |
| slow_low_rc | ss, 1.62 V, -40 C, low | 0.2494 | 0.0159 | 0.1672 | 3.285 | 87.25 | 0.0013 | 0.813 | 20 | 0.0018 |
| fast_high_rc | ff, 1.98 V, 125 C, high | 0.2504 | 0.0670 | 0.1800 | 3.520 | 44.65 | 0.0003 | 0.901 | 20 | 1.96 |

The settling rows, in LSB at the end of each step's slot:

| corner | step 1 | step 2 | step 3 | step 4 | step 5 | step 6 | step 7 | step 8 | step 9 | step 10 | step 11 | step 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 0.233 | 2.862 | 2.133 | 0.334 | 0.134 | 0.040 | 0.020 | 0.023 | 0.024 | 0.031 | 0.028 | 0.029 |
| fast_cold_low | 0.026 | 0.021 | 0.023 | 0.010 | 0.011 | 0.011 | 0.011 | 0.011 | 0.011 | 0.012 | 0.012 | 0.011 |
| slow_low_rc | 0.460 | 0.226 | 0.114 | 0.041 | 0.036 | 0.030 | 0.026 | 0.028 | 0.026 | 0.036 | 0.034 | 0.031 |
| fast_high_rc | 0.223 | 0.462 | 0.527 | 0.312 | 0.338 | 0.340 | 0.354 | 0.344 | 0.356 | 0.357 | 0.376 | 0.396 |

Every row of the specification and every row of our own that runs at all
corners is met at the four crossings. The closest is step 12 at fast_high_rc,
0.396 LSB against 0.5, which stays under the 0.463 LSB that the sign-off
corner ss_cold reads in CI. At fast_high_rc the error grows from step 9 to
step 12, as the hot, fast off switches leak charge from the floating top
plate.

The `method_gap` row runs at tt only. At 125 C with fast transistors it reads
1.96 %, as at ff_hot, because the off lvt Vcm gates leak. A one-unit slice at
vrefp then reaches only 0.99 of the excitation and every slice held at vcm
carries about 6e-4 of it, so W(12) simulates 1.9 % above the netlist's
capacitance sum. This is the circuit's own behaviour at that corner, not a
misreading of the netlist, and the DNL rows, which use the simulated weights,
are met there.

## ihp-sg13g2

`signoff/crossings/cdac_sg13g2.toml` adds the same four crossings to the
ihp-sg13g2 configuration, at 1.08 V and 1.32 V with the kit's wcs and bcs
passives. Each corner was one call of

    signoff sim signoff/crossings/cdac_sg13g2.toml switch_ron vcm_return linearity bbm_charge codes --corner CORNER --samples 0

on a clean clone of f0bbc1e (the eight-finger switch), the four corners at
once on cores 2 to 7 and, from the 37th minute, on all eight. Every codes
corner passed its first transient and then reached the bench's 40-minute
time-out with its other four transients still running, so the codes bench
was run again at 6861757, which adds `patience = 2` to the crossings
configuration and changes nothing else:

    signoff sim signoff/crossings/cdac_sg13g2.toml codes --corner CORNER --samples 0

the four corners at once on all eight cores.

| corner | process, vdd, temp, R and C | dnl | dnl_exact | inl | top_parasitic (%) | step1_loop (ohm) | vcm_return (LSB) | bbm_charge (Q_LSB a switch) | codes | method_gap (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.08 V, 125 C, wcs | 0.2494 | 0.0348 | 0.1619 | 2.756 | 40.90 | 0.0004 | 1.248 | 20 | 0.0044 |
| fast_cold_low | ff, 1.08 V, -40 C, bcs | 0.2504 | 0.0416 | 0.1599 | 3.333 | 27.63 | 0.0002 | 1.571 | 20 | 0.0003 |
| slow_low_rc | ss, 1.08 V, -40 C, bcs | 0.2504 | 0.0405 | 0.1599 | 3.329 | 88.98 | 0.0082 | 1.684 | 20 | 0.0039 |
| fast_high_rc | ff, 1.32 V, 125 C, wcs | 0.2494 | 0.0334 | 0.1584 | 2.841 | 19.54 | 0.0000 | 1.243 | 20 | 0.127 |

The settling rows, in LSB at the end of each step's slot:

| corner | step 1 | step 2 | step 3 | step 4 | step 5 | step 6 | step 7 | step 8 | step 9 | step 10 | step 11 | step 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 0.038 | 0.041 | 0.032 | 0.025 | 0.026 | 0.031 | 0.032 | 0.034 | 0.040 | 0.047 | 0.017 | 0.035 |
| fast_cold_low | 0.044 | 0.048 | 0.046 | 0.041 | 0.033 | 0.033 | 0.033 | 0.033 | 0.044 | 0.035 | 0.041 | 0.033 |
| slow_low_rc | 4.872 | 4.935 | 0.751 | 0.917 | 0.136 | 0.145 | 0.137 | 0.146 | 0.146 | 0.119 | 0.160 | 0.146 |
| fast_high_rc | 0.079 | 0.076 | 0.088 | 0.090 | 0.091 | 0.092 | 0.094 | 0.093 | 0.094 | 0.097 | 0.097 | 0.101 |

The codes runs took 26 to 31 minutes a corner. Every row of the
specification is met at the four crossings, with all 20 codes at each. The
slowest settling is at slow_low_rc, slow and cold with the low passives,
where step 1 reads 4.87 LSB against its limit of 10 and steps 10 to 12 at
most 0.160 LSB against 0.5. It stays under the ss_cold corner of sign-off
(7.00 LSB at step 1 and 0.389 LSB at step 11 at f0bbc1e, design review row
20), where the passives are high as well.

Of the project's own rows, `method_gap`, which CI runs at tt only, reads
0.127 % at fast_high_rc against its bar of 0.1 %. We did not look into the
cause on this kit. On sky130A the same crossing read 1.96 %, from the
leakage of the off Vcm gates when fast and hot (see above). The DNL rows,
which use the simulated weights, are met at fast_high_rc on both kits. The
miss is listed as `laccell:miss:sg13g2_method_gap_fast_high_rc`.
