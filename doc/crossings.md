# Crossings

Each block's shortest bench at slow and cold, and the block benches, the dc bench and the wake bench
at the crossings of the specification's ranges that are not sign-off corners (schematic, or extracted
where a cell is drawn, as `signoff sim` reports). Written by `make crossings`.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_lowv | ff | 1.62 V | 85 C | typical |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high |

| bench | crossing | run | figures |
|---|---|---|---|
| switch | ss_cold | ss_cold | ron_kohm 3.34712, ron_small_kohm 16.511 |
| switch | ff_hot_lowv | ff_hot_lowv | ron_kohm 1.04732, ron_small_kohm 4.27743 |
| switch | ss_cold_rclow | ss_cold_rclow | ron_kohm 3.34712, ron_small_kohm 16.511 |
| switch | ff_hot_rchigh | ff_hot_rchigh | ron_kohm 0.792115, ron_small_kohm 2.82237 |
| ota1 | ss_cold | ss_cold | gain_db 73.4218, pm_deg 90.8498, cm_pm_deg 87.5415, idd_ua 27.9085, ugf_mhz 2.35317, cm_ugf_khz 646.429 |
| ota1 | ff_hot_lowv | ff_hot_lowv | gain_db 71.142, pm_deg 86.1572, cm_pm_deg 87.0801, idd_ua 28.7301, ugf_mhz 2.08585, cm_ugf_khz 545.203 |
| ota1 | ss_cold_rclow | ss_cold_rclow | gain_db 73.4218, pm_deg 89.3605, cm_pm_deg 87.7614, idd_ua 27.9085, ugf_mhz 2.72006, cm_ugf_khz 708.077 |
| ota1 | ff_hot_rchigh | ff_hot_rchigh | gain_db 71.8513, pm_deg 85.7947, cm_pm_deg 86.7646, idd_ua 29.2722, ugf_mhz 1.98493, cm_ugf_khz 531.06 |
| ota2 | ss_cold | ss_cold | gain_db 73.3675, pm_deg 87.7565, cm_pm_deg 88.635, idd_ua 14.879, ugf_mhz 1.50741, cm_ugf_khz 406.751 |
| ota2 | ff_hot_lowv | ff_hot_lowv | gain_db 69.8875, pm_deg 87.3753, cm_pm_deg 88.9645, idd_ua 15.2725, ugf_mhz 1.21276, cm_ugf_khz 313.916 |
| ota2 | ss_cold_rclow | ss_cold_rclow | gain_db 73.3675, pm_deg 87.8361, cm_pm_deg 89.3009, idd_ua 14.879, ugf_mhz 1.4575, cm_ugf_khz 360.045 |
| ota2 | ff_hot_rchigh | ff_hot_rchigh | gain_db 70.545, pm_deg 87.3225, cm_pm_deg 88.6032, idd_ua 15.5469, ugf_mhz 1.26047, cm_ugf_khz 338.06 |
| integ1_step | ss_cold | ss_cold | x1_a 4.1939e-05, x1_b 0.112746, x1_c -0.22501, x1_d 0.338047, step_zero_fs 0.125227, step_plus_fs -0.375284, step_minus_fs 0.625618, step_error_pct 0.0618279 |
| integ1_step | ff_hot_lowv | ff_hot_lowv | x1_a 3.93881e-05, x1_b 0.112682, x1_c -0.225071, x1_d 0.337975, step_zero_fs 0.125159, step_plus_fs -0.375282, step_minus_fs 0.625606, step_error_pct 0.060632 |
| integ1_step | ss_cold_rclow | ss_cold_rclow | x1_a 5.64846e-05, x1_b 0.112803, x1_c -0.225068, x1_d 0.33818, step_zero_fs 0.125273, step_plus_fs -0.375412, step_minus_fs 0.625832, step_error_pct 0.0831514 |
| integ1_step | ff_hot_rchigh | ff_hot_rchigh | x1_a 3.88397e-05, x1_b 0.112664, x1_c -0.225064, x1_d 0.337963, step_zero_fs 0.125139, step_plus_fs -0.375254, step_minus_fs 0.625586, step_error_pct 0.0585605 |
| comp | ss_cold | ss_cold | t_decide_ns 1.87, sign_ok 1 |
| comp | ff_hot_lowv | ff_hot_lowv | t_decide_ns 1.25, sign_ok 1 |
| comp | ss_cold_rclow | ss_cold_rclow | t_decide_ns 1.87, sign_ok 1 |
| comp | ff_hot_rchigh | ff_hot_rchigh | t_decide_ns 0.96, sign_ok 1 |
| clkgen | ss_cold | ss_cold | gap_ns 24, early_ns 8.75 |
| clkgen | ff_hot_lowv | ff_hot_lowv | gap_ns 19.55, early_ns 5.05 |
| clkgen | ss_cold_rclow | ss_cold_rclow | gap_ns 19.25, early_ns 7.3 |
| clkgen | ff_hot_rchigh | ff_hot_rchigh | gap_ns 13.45, early_ns 3.4 |
| pd | ss_cold | ss_cold |  |
| pd | ff_hot_lowv | ff_hot_lowv |  |
| pd | ss_cold_rclow | ss_cold_rclow |  |
| pd | ff_hot_rchigh | ff_hot_rchigh |  |
| dc | ff_hot_lowv | | run failed: signoff sim dc at ff_hot_lowv failed: |
| dc | ss_cold_rclow | | run failed: signoff sim dc at ss_cold_rclow failed: |
| dc | ff_hot_rchigh | | run failed: signoff sim dc at ff_hot_rchigh failed: |
| wake | ff_hot_lowv | | run failed: signoff sim wake at ff_hot_lowv failed: |
| wake | ss_cold_rclow | | run failed: signoff sim wake at ss_cold_rclow failed: |
| wake | ff_hot_rchigh | | run failed: signoff sim wake at ff_hot_rchigh failed: |

Rows that `signoff sim` judged at these crossings:

| bench | crossing | row | verdict |
|---|---|---|---|
| switch | ss_cold | switch_ron | met on the schematic: 3.34712 kohm (at most 5) at ss_cold |
| switch | ff_hot_lowv | switch_ron | met on the schematic: 1.04732 kohm (at most 5) at ff_hot_lowv |
| switch | ss_cold_rclow | switch_ron | met on the schematic: 3.34712 kohm (at most 5) at ss_cold_rclow |
| switch | ff_hot_rchigh | switch_ron | met on the schematic: 0.792115 kohm (at most 5) at ff_hot_rchigh |
| ota1 | ss_cold | ota1_gain | met on the schematic: 73.4218 dB (at least 66) at ss_cold |
| ota1 | ss_cold | ota1_pm | met on the schematic: 90.84977 deg (at least 60) at ss_cold |
| ota1 | ss_cold | ota1_cm_pm | met on the schematic: 87.54154 deg (at least 45) at ss_cold |
| ota1 | ff_hot_lowv | ota1_gain | met on the schematic: 71.14203 dB (at least 66) at ff_hot_lowv |
| ota1 | ff_hot_lowv | ota1_pm | met on the schematic: 86.1572 deg (at least 60) at ff_hot_lowv |
| ota1 | ff_hot_lowv | ota1_cm_pm | met on the schematic: 87.08006 deg (at least 45) at ff_hot_lowv |
| ota1 | ss_cold_rclow | ota1_gain | met on the schematic: 73.4218 dB (at least 66) at ss_cold_rclow |
| ota1 | ss_cold_rclow | ota1_pm | met on the schematic: 89.36052 deg (at least 60) at ss_cold_rclow |
| ota1 | ss_cold_rclow | ota1_cm_pm | met on the schematic: 87.76142 deg (at least 45) at ss_cold_rclow |
| ota1 | ff_hot_rchigh | ota1_gain | met on the schematic: 71.85131 dB (at least 66) at ff_hot_rchigh |
| ota1 | ff_hot_rchigh | ota1_pm | met on the schematic: 85.79465 deg (at least 60) at ff_hot_rchigh |
| ota1 | ff_hot_rchigh | ota1_cm_pm | met on the schematic: 86.76465 deg (at least 45) at ff_hot_rchigh |
| ota2 | ss_cold | ota2_pm | met on the schematic: 87.75648 deg (at least 60) at ss_cold |
| ota2 | ss_cold | ota2_cm_pm | met on the schematic: 88.63497 deg (at least 45) at ss_cold |
| ota2 | ff_hot_lowv | ota2_pm | met on the schematic: 87.37532 deg (at least 60) at ff_hot_lowv |
| ota2 | ff_hot_lowv | ota2_cm_pm | met on the schematic: 88.96455 deg (at least 45) at ff_hot_lowv |
| ota2 | ss_cold_rclow | ota2_pm | met on the schematic: 87.83608 deg (at least 60) at ss_cold_rclow |
| ota2 | ss_cold_rclow | ota2_cm_pm | met on the schematic: 89.30089 deg (at least 45) at ss_cold_rclow |
| ota2 | ff_hot_rchigh | ota2_pm | met on the schematic: 87.32252 deg (at least 60) at ff_hot_rchigh |
| ota2 | ff_hot_rchigh | ota2_cm_pm | met on the schematic: 88.60324 deg (at least 45) at ff_hot_rchigh |
| integ1_step | ss_cold | dac_step | met on the schematic: 0.0618279 % FS (at most 1) at ss_cold |
| integ1_step | ff_hot_lowv | dac_step | met on the schematic: 0.060632 % FS (at most 1) at ff_hot_lowv |
| integ1_step | ss_cold_rclow | dac_step | met on the schematic: 0.0831514 % FS (at most 1) at ss_cold_rclow |
| integ1_step | ff_hot_rchigh | dac_step | met on the schematic: 0.0585605 % FS (at most 1) at ff_hot_rchigh |
| comp | ss_cold | comp_decision | met on the schematic: 1.87 ns (at most 5) at ss_cold |
| comp | ss_cold | comp_sign | met on the schematic: 1 (at least 1) at ss_cold |
| comp | ff_hot_lowv | comp_decision | met on the schematic: 1.25 ns (at most 5) at ff_hot_lowv |
| comp | ff_hot_lowv | comp_sign | met on the schematic: 1 (at least 1) at ff_hot_lowv |
| comp | ss_cold_rclow | comp_decision | met on the schematic: 1.87 ns (at most 5) at ss_cold_rclow |
| comp | ss_cold_rclow | comp_sign | met on the schematic: 1 (at least 1) at ss_cold_rclow |
| comp | ff_hot_rchigh | comp_decision | met on the schematic: 0.96 ns (at most 5) at ff_hot_rchigh |
| comp | ff_hot_rchigh | comp_sign | met on the schematic: 1 (at least 1) at ff_hot_rchigh |
| clkgen | ss_cold | clock_gap | met on the schematic: 24 ns (at least 10) at ss_cold |
| clkgen | ff_hot_lowv | clock_gap | met on the schematic: 19.55 ns (at least 10) at ff_hot_lowv |
| clkgen | ss_cold_rclow | clock_gap | met on the schematic: 19.25 ns (at least 10) at ss_cold_rclow |
| clkgen | ff_hot_rchigh | clock_gap | met on the schematic: 13.45 ns (at least 10) at ff_hot_rchigh |
| pd | ss_cold | pd_current | met on the schematic: 0.2065649 nA (at most 500) at ss_cold |
| pd | ff_hot_lowv | pd_current | met on the schematic: 1.182702 nA (at most 500) at ff_hot_lowv |
| pd | ss_cold_rclow | pd_current | met on the schematic: 0.2065647 nA (at most 500) at ss_cold_rclow |
| pd | ff_hot_rchigh | pd_current | met on the schematic: 1.510099 nA (at most 500) at ff_hot_rchigh |

The dc runs at ff_hot_lowv and ff_hot_rchigh are listed above as failed because `signoff sim` exited non-zero, although both signs were measured and met dc_mean (0.0121 and 0.0061% FS at ff_hot_lowv, 0.0182 and -0.0061% FS at ff_hot_rchigh, in the sweep log). The table was written by an earlier driver that judged a run by that exit code. The driver now reads the figures of each run from its folder (the deck's run.log and the post script's post.log) and lists the rows apart, and the table will be rewritten when `make crossings` runs next. At ss_cold_rclow with -0.5 FS, DP and DN were both high in 2 of 290 clocks (the comparator window, see Known limits in the README). The wake rows missed at all three crossings with the extracted integ1 (21.385 us).
