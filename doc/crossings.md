# Corner crossings of cdac_switch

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
