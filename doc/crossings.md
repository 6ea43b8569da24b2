# Swakeep: the crossings

Made by `make crossings` (mk/crossings.mk; figures collected by meas/crossings.py) on commit f8aaf8f, with these tracked files changed from it: cells/lbl_periph.sch.
Netlists, as signoff sim names them: schematic; spice/column.spice holds 12 estimated wire loads (cparasitic).
The figures come from the schematic column with its estimated wire loads and from lbl_periph with its keeper limiters folded into series segments (commit f8aaf8f plus that cells/lbl_periph.sch); the drawn column's extracted figures will differ.

Each run: `signoff sim build/crossings/crossings.toml BENCH --corner Xn --out build/crossings/BENCH_Xn`, with the options of mk/crossings.mk. The crossings (build/crossings/crossings.toml), and the runs a bench made at each:

- X1: ss devices, typical passives, 1.08 V, -40 C, band code 0
- X2: ff devices, typical passives, 1.08 V, 125 C, band code 3
- X3: ff devices, typical passives, 1.32 V, -40 C, band code 0
- X4: ss devices, typical passives, 1.32 V, 125 C, band code 3
- X5: ss devices, res bcs, cap bcs, hbt bcs, 1.08 V, 125 C, band code 3
- X6: ff devices, res wcs, cap wcs, hbt wcs, 1.32 V, 125 C, band code 3
- access: 1 run without mismatch a crossing
- decoder: 1 run without mismatch a crossing
- ugdn: 1 run without mismatch a crossing
- write: 1 run without mismatch a crossing
- hold_snm: 2 runs with mismatch a crossing
- leakage: 1 run without mismatch a crossing

A figure with a row is compared with that row's limit; the row's own corners and conditions are not the crossing's, so a MISS is a finding at the crossing, not a failed row. Where a bench made more than one run (mismatch samples), every run's value is shown and the worst is judged.

| Figure | Limit | X1 | X2 | X3 | X4 | X5 | X6 |
|---|---|---|---|---|---|---|---|
| access.t_access_ns | <= 4 ns: read_access_hot (signoff/swakeep.limits.toml; its own conditions ss_hot; band=3) | 1.351 | 0.8521 | 0.5495 | 0.8736 | 1.311 | 0.6179 |
| access.code_at_read | none | 0 | 3 | 0 | 3 | 3 | 3 |
| decoder.t_setup_ns | <= 0.6 ns: setup_time (signoff/swakeep.toml; its own conditions every corner) | 0.3735 | 0.2336 | 0.1629 | 0.2653 | 0.3696 | 0.1791 |
| decoder.t_decode_ns | none | 0.6997 | 0.4411 | 0.2992 | 0.479 | 0.6904 | 0.3294 |
| decoder.t_clk_en_ns | none | 0.3262 | 0.2075 | 0.1362 | 0.2137 | 0.3208 | 0.1503 |
| decoder.t_wwl_ns | none | 0.513 | 0.3313 | 0.2163 | 0.3355 | 0.5036 | 0.2406 |
| decoder.t_rwl_ns | none | 0.5213 | 0.3368 | 0.2201 | 0.3411 | 0.5117 | 0.245 |
| decoder.t_wwl_fall_ns | none | 0.5117 | 0.3235 | 0.2147 | 0.3432 | 0.504 | 0.2379 |
| decoder.t_rwl_fall_ns | none | 0.5231 | 0.3315 | 0.2203 | 0.3514 | 0.5151 | 0.2439 |
| decoder.t_enfar_to_pren_ns | none | 0.2598 | 0.1486 | 0.1001 | 0.1615 | 0.2472 | 0.1058 |
| decoder.t_enfar_to_pren_w_ns | none | 0.2625 | 0.1519 | 0.1014 | 0.1642 | 0.2518 | 0.1081 |
| decoder.t_enfar_to_open_ns | none | 0.2183 | 0.1349 | 0.0918 | 0.1468 | 0.2159 | 0.09955 |
| decoder.t_hold_ns | none | 0.1086 | 0.07002 | 0.04597 | 0.07298 | 0.1076 | 0.05078 |
| decoder.t_hold_w_ns | none | 0.1086 | 0.07028 | 0.04625 | 0.07344 | 0.1079 | 0.05108 |
| decoder.ken_code_reset | none | 3 | 3 | 3 | 3 | 3 | 3 |
| decoder.ken_code | none | 1 | 1 | 1 | 1 | 1 | 1 |
| decoder.t_code_cycles | none | 2.77 | 2.762 | 2.758 | 2.763 | 2.769 | 2.758 |
| decoder.v_other_wl_max | none | 0.0008776 | 0.001088 | 0.001355 | 0.001171 | 0.0009886 | 0.001315 |
| ugdn.ugdn_mv | >= 120 mV: ugdn_hot (signoff/swakeep.limits.toml; its own conditions ff_hot; band=3)<br>>= 120 mV: ugdn_band2 (signoff/swakeep.limits.toml; its own conditions ff_hot; band=2; temp=90)<br>>= 120 mV: ugdn_band1 (signoff/swakeep.limits.toml; its own conditions ff_hot; band=1; temp=50)<br>>= 120 mV: ugdn_band0 (signoff/swakeep.limits.toml; its own conditions ff_hot; band=0; temp=5) | 419 | 146.1 | 284.2 | 310 | 298.4 | 151.6 |
| ugdn.ugdn_lbl_mv | none | 558.9 | 806.6 | 853.8 | 877.4 | 663.1 | 1037 |
| ugdn.ugdn_code | none | 0 | 3 | 0 | 3 | 3 | 3 |
| write.t_write_ns | <= 1.5 ns: write_time (signoff/swakeep.limits.toml; its own conditions ss_hot; temp=-40; every one of 50 samples) | 0.2577 | 0.2219 | 0.1306 | 0.2201 | 0.3142 | 0.169 |
| write.t_write0_ns | none | 0.223 | 0.1717 | 0.1041 | 0.1747 | 0.2537 | 0.1295 |
| write.t_write1_ns | none | 0.2577 | 0.2219 | 0.1306 | 0.2201 | 0.3142 | 0.169 |
| write.q_margin_mv | >= 600 mV: write_kept (signoff/swakeep.toml; its own conditions ss_hot; temp=-40; every one of 50 samples) | 1080 | 1080 | 1320 | 1320 | 1080 | 1320 |
| write.q_margin0_mv | none | 1080 | 1080 | 1320 | 1320 | 1080 | 1320 |
| write.q_margin1_mv | none | 1080 | 1080 | 1320 | 1320 | 1080 | 1320 |
| write.t_close_ns | none | 0.3376 | 0.3791 | 0.416 | 0.3771 | 0.336 | 0.4017 |
| hold_snm.snm_mv | >= 120 mV: hold_snm (signoff/swakeep.limits.toml; its own conditions tt; vdd=1.08; temp=125; 3sigma of 50 samples) | 488.8 / 489 | 361.3 / 363.9 | 488.4 / 488.8 | 493.2 / 496.9 | 430.4 / 432.9 | 413.8 / 417.8 |
| hold_snm.snm_q0_mv | none | 492.6 / 489 | 369.9 / 363.9 | 495.8 / 488.8 | 502.6 / 496.9 | 437.9 / 432.9 | 423.8 / 417.8 |
| hold_snm.snm_q1_mv | none | 488.8 / 493.6 | 361.3 / 369.3 | 488.4 / 496.8 | 493.2 / 501.1 | 430.4 / 437.4 | 413.8 / 421.8 |
| leakage.i_leak_bit_na | <= 2 nA: leakage (signoff/swakeep.limits.toml, stretch; its own conditions ff_hot) | 0.001598 | 6.917 **MISS** (leakage) | 0.07444 | 0.1769 | 0.1488 | 7.807 **MISS** (leakage) |
| leakage.i_leak_bit_q1_na | none | 0.001598 | 6.917 | 0.07444 | 0.1769 | 0.1488 | 7.807 |
| leakage.i_leak_bit_q0_na | none | 0.0006254 | 4.726 | 0.01934 | 0.1081 | 0.0959 | 5.143 |
| leakage.i_lbl_bit_q1_na | none | 4.912e-05 | 2.907 | 0.003862 | 0.07822 | 0.06855 | 3.303 |

Misses: 2; failed runs: 0.
