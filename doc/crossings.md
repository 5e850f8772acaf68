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
corner's R and C. The crossings of the whole CDAC are still open.

The `break_before_make` bench used here judged the gap inside one driver with
a wire model. It has since been replaced by the `bbm_charge` row, which counts
the crossover charge of every group on the extracted `cdac`.

## The whole cdac

`signoff/crossings/cdac_sky130.toml` includes the sign-off configuration and
adds four corners, so that the crossings of passives against transistors can
be run too. It is not one of the configurations that CI runs. Each line below
is one call of

    signoff sim signoff/crossings/cdac_sky130.toml switch_ron vcm_return linearity bbm_charge --corner CORNER --samples 0

on the extracted cells of commit f48eb03, run on 4 cores.

| corner | process, vdd, temp, R and C | dnl | dnl_exact | inl | top_parasitic (%) | step1_loop (ohm) | vcm_return (LSB) | bbm_charge (Q_LSB a switch) | method_gap (%) |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.62 V, 125 C, high | 0.2494 | 0.0133 | 0.1658 | 2.486 | 79.68 | 0.0016 | 0.515 | 0.078 |
| fast_cold_low | ff, 1.62 V, -40 C, low | 0.2494 | 0.0158 | 0.1677 | 3.287 | 52.26 | 0.0063 | 0.778 | 0.0023 |
| slow_low_rc | ss, 1.62 V, -40 C, low | 0.2494 | 0.0157 | 0.1672 | 3.284 | 97.14 | 0.0133 | 0.726 | 0.0022 |
| fast_high_rc | ff, 1.98 V, 125 C, high | 0.2504 | 0.0654 | 0.1800 | 3.529 | 46.63 | 0.0313 | 0.783 | 1.92 |

Every row of the specification and every row of our own that runs at all
corners is met at the four crossings. The `method_gap` row runs at tt only. At
125 C with fast transistors it reads 1.92 %, as at ff_hot, because the off lvt
Vcm gates leak. A one-unit slice at vrefp then reaches only 0.99 of the
excitation and every slice held at vcm carries about 6e-4 of it, so W(12)
simulates 1.9 % above the netlist's capacitance sum. This is the circuit's own
behaviour at that corner, not a misreading of the netlist, and the DNL rows,
which use the simulated weights, are met there. The codes bench was not run at
the crossings yet.

These crossings were run before the return to vcm was made faster (five lvt
NMOS fingers in the Vcm gate of `cdac_switch`, a stronger `tg_ng` and `tg_pg`
stage in `cdac_driver`) and before `vcm_return` ran on the whole `cdac`. They
have not been rerun on the present design.
