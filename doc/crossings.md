# Crossings

Each block's shortest bench at slow and cold, and the block benches, the dc bench and the wake bench
at the crossings of the specification's ranges that are not sign-off corners (schematic, or extracted
where a cell is drawn, as `signoff sim` reports). Written by `make crossings`.

The wake bench runs here as wake_short, the same deck with a corner every 0.1 ns through each CLK
edge, and its rows repeat the wake rows. With the ordinary steps of the CI deck, x2's common mode
drifts after the release at the fast and hot crossings by a charge error of the steps (note Wake:
the common-mode step at the reset release).

A run is judged by the figures in its own log, and the rows that `signoff sim` judged from
them are listed after the figures. A run with no folder, no log or no figure is a failure.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_lowv | ff | 1.62 V | 85 C | typical |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high |

| bench | crossing | run | figures |
|---|---|---|---|
| switch | ss_cold | ss_cold | tg_max 3.34712, ts_max 16.511, ns_max 3.26152, ps_max 1.90393, ron_kohm 3.34712, ron_small_kohm 16.511 |
| switch | ff_hot_lowv | ff_hot_lowv | tg_max 0.992547, ts_max 4.27743, ns_max 1.04732, ps_max 0.743077, ron_kohm 1.04732, ron_small_kohm 4.27743 |
| switch | ss_cold_rclow | ss_cold_rclow | tg_max 3.34712, ts_max 16.511, ns_max 3.26152, ps_max 1.90393, ron_kohm 3.34712, ron_small_kohm 16.511 |
| switch | ff_hot_rchigh | ff_hot_rchigh | tg_max 0.658696, ts_max 2.82237, ns_max 0.345112, ps_max 0.792115, ron_kohm 0.792115, ron_small_kohm 2.82237 |
| ota1 | ss_cold | ss_cold | gain_db 73.4015, pm_deg 96.9276, cm_pm_deg 90.1412, idd_ua 33.2253, ugf_mhz 1.08983, cm_ugf_khz 249.425, gain_swing_db 71.8586, vod_swing_v 0.499776 |
| ota1 | ff_hot_lowv | ff_hot_lowv | gain_db 70.9814, pm_deg 90.3744, cm_pm_deg 89.4418, idd_ua 34.1585, ugf_mhz 0.992737, cm_ugf_khz 210.644, gain_swing_db 63.7494, vod_swing_v 0.499637 |
| ota1 | ss_cold_rclow | ss_cold_rclow | gain_db 73.4015, pm_deg 95.848, cm_pm_deg 90.1346, idd_ua 33.2253, ugf_mhz 1.31435, cm_ugf_khz 276.305, gain_swing_db 71.8586, vod_swing_v 0.499776 |
| ota1 | ff_hot_rchigh | ff_hot_rchigh | gain_db 71.4427, pm_deg 89.1825, cm_pm_deg 89.1965, idd_ua 34.8085, ugf_mhz 0.924156, cm_ugf_khz 204.125, gain_swing_db 69.6749, vod_swing_v 0.499716 |
| ota2 | ss_cold | ss_cold | gain_db 73.3287, pm_deg 87.7521, cm_pm_deg 88.6319, idd_ua 14.8799, ugf_mhz 1.50796, cm_ugf_khz 406.858, gain_swing_db 71.0687, vod_swing_v 0.499827 |
| ota2 | ff_hot_lowv | ff_hot_lowv | gain_db 70.2827, pm_deg 87.3755, cm_pm_deg 88.9697, idd_ua 15.2717, ugf_mhz 1.21483, cm_ugf_khz 313.812, gain_swing_db 62.6635, vod_swing_v 0.499662 |
| ota2 | ss_cold_rclow | ss_cold_rclow | gain_db 73.3287, pm_deg 87.8319, cm_pm_deg 89.2975, idd_ua 14.8799, ugf_mhz 1.45802, cm_ugf_khz 360.139, gain_swing_db 71.0687, vod_swing_v 0.499827 |
| ota2 | ff_hot_rchigh | ff_hot_rchigh | gain_db 70.9104, pm_deg 87.3236, cm_pm_deg 88.605, idd_ua 15.5464, ugf_mhz 1.26106, cm_ugf_khz 338.001, gain_swing_db 68.4961, vod_swing_v 0.499706 |
| integ1_step | ss_cold | ss_cold | x1_a 5.21904e-05, x1_b 0.112511, x1_c -0.224812, x1_d 0.337402, step_zero_fs 0.124954, step_plus_fs -0.374804, step_minus_fs 0.624682, step_error_pct 0.0317787 |
| integ1_step | ff_hot_lowv | ff_hot_lowv | x1_a 6.70451e-05, x1_b 0.112507, x1_c -0.224776, x1_d 0.337375, step_zero_fs 0.124933, step_plus_fs -0.374758, step_minus_fs 0.624612, step_error_pct 0.0388394 |
| integ1_step | ss_cold_rclow | ss_cold_rclow | x1_a 6.15411e-05, x1_b 0.112527, x1_c -0.224805, x1_d 0.337472, step_zero_fs 0.124961, step_plus_fs -0.374813, step_minus_fs 0.624752, step_error_pct 0.0248086 |
| integ1_step | ff_hot_rchigh | ff_hot_rchigh | x1_a 3.56113e-05, x1_b 0.112481, x1_c -0.224817, x1_d 0.337315, step_zero_fs 0.12494, step_plus_fs -0.374775, step_minus_fs 0.624591, step_error_pct 0.0409235 |
| comp | ss_cold | ss_cold | t_decide_ns 2.9441, sign_ok 1, window_ns 9.09851, window_margin_ns 5.75653, small_sign_ok 1, stored_ok 1, bracketed 1, trip_plus_mv 0.00195312, trip_zero_mv -0.00195312, hysteresis_mv 0.00390625 |
| comp | ff_hot_lowv | ff_hot_lowv | t_decide_ns 1.91056, sign_ok 1, window_ns 4.72, window_margin_ns 2.72456, small_sign_ok 1, stored_ok 1, bracketed 1, trip_plus_mv 0.00195312, trip_zero_mv -0.00195312, hysteresis_mv 0.00390625 |
| comp | ss_cold_rclow | ss_cold_rclow | t_decide_ns 2.70176, sign_ok 1, window_ns 7.49044, window_margin_ns 4.39105, small_sign_ok 1, stored_ok 1, bracketed 1, trip_plus_mv 0.00195312, trip_zero_mv -0.00195312, hysteresis_mv 0.00390625 |
| comp | ff_hot_rchigh | ff_hot_rchigh | t_decide_ns 1.42878, sign_ok 1, window_ns 3.16901, window_margin_ns 1.67613, small_sign_ok 1, stored_ok 1, bracketed 1, trip_plus_mv 0.00195312, trip_zero_mv -0.00195312, hysteresis_mv 0.00390625 |
| clkgen | ss_cold | ss_cold | gap_ns 24, early_ns 8.75 |
| clkgen | ff_hot_lowv | ff_hot_lowv | gap_ns 19.55, early_ns 5.05 |
| clkgen | ss_cold_rclow | ss_cold_rclow | gap_ns 19.25, early_ns 7.3 |
| clkgen | ff_hot_rchigh | ff_hot_rchigh | gap_ns 13.45, early_ns 3.4 |
| pd | ss_cold | ss_cold | idda_na 0.227088, iddd_na 49.8412, ipin_na 0.00164725 |
| pd | ff_hot_lowv | ff_hot_lowv | idda_na 1.28629, iddd_na 114.327, ipin_na 0.488766 |
| pd | ss_cold_rclow | ss_cold_rclow | idda_na 0.227088, iddd_na 49.8413, ipin_na 0.00164722 |
| pd | ff_hot_rchigh | ff_hot_rchigh | idda_na 1.65376, iddd_na 208.866, ipin_na 0.523422 |
| dc | ff_hot_lowv | ff_hot_lowv_dc_fs_-0.5 | phase1_noise_v2 2.5945e-09, phase1_floor_v2 3.2598e-09, phase1_noise_over_floor 0.7959, phase2_noise_v2 5.4193e-10, phase2_floor_v2 3.2598e-09, phase2_noise_over_floor 0.1662, blocks_cpu_s 47.81, x1_peak_v 1.10562, t_ready 1.61269e-05, x1p_max_v 1.10562, x1p_min_v 0.689389, x1n_max_v 1.11525, x1n_min_v 0.706111, x2p_max_v 0.996071, x2p_min_v 0.81264, x2n_max_v 1.02541, x2n_min_v 0.838003, clock_periods 292, windows 3, error_pct_fs 0.0061, error_mean_pct_fs 0.004, error_spread_pct_fs 0.0061, model_error_mean_pct_fs -0.002, model_spread_pct_fs 0.0061, agreement_pct_fs -0.0061 |
| dc | ff_hot_lowv | ff_hot_lowv_dc_fs_0.5 | phase1_noise_v2 2.5945e-09, phase1_floor_v2 3.2598e-09, phase1_noise_over_floor 0.7959, phase2_noise_v2 5.4193e-10, phase2_floor_v2 3.2598e-09, phase2_noise_over_floor 0.1662, blocks_cpu_s 43.25, x1_peak_v 1.11738, t_ready 1.61269e-05, x1p_max_v 1.11738, x1p_min_v 0.706198, x1n_max_v 1.1028, x1n_min_v 0.688421, x2p_max_v 1.02057, x2p_min_v 0.838427, x2n_max_v 0.996218, x2n_min_v 0.811958, clock_periods 292, windows 3, error_pct_fs 0.0061, error_mean_pct_fs 0.004, error_spread_pct_fs 0.0061, model_error_mean_pct_fs 0.0061, model_spread_pct_fs 0, agreement_pct_fs 0.002 |
| dc | ss_cold_rclow | ss_cold_rclow_dc_fs_-0.5 | phase1_noise_v2 1.578e-09, phase1_floor_v2 2.4009e-09, phase1_noise_over_floor 0.6572, phase2_noise_v2 4.5574e-10, phase2_floor_v2 2.4009e-09, phase2_noise_over_floor 0.1898, blocks_cpu_s 49.97, x1_peak_v 1.08191, t_ready 1.61278e-05, x1p_max_v 1.08191, x1p_min_v 0.649146, x1n_max_v 1.11077, x1n_min_v 0.702188, x2p_max_v 0.979281, x2p_min_v 0.826346, x2n_max_v 0.987202, x2n_min_v 0.83166, clock_periods 292, windows 3, error_pct_fs 0.0061, error_mean_pct_fs 0.004, error_spread_pct_fs 0.0061, model_error_mean_pct_fs -0.002, model_spread_pct_fs 0.0061, agreement_pct_fs -0.0061 |
| dc | ss_cold_rclow | ss_cold_rclow_dc_fs_0.5 | phase1_noise_v2 1.578e-09, phase1_floor_v2 2.4009e-09, phase1_noise_over_floor 0.6572, phase2_noise_v2 4.5574e-10, phase2_floor_v2 2.4009e-09, phase2_noise_over_floor 0.1898, blocks_cpu_s 51.37, x1_peak_v 1.11478, t_ready 1.61278e-05, x1p_max_v 1.11478, x1p_min_v 0.70302, x1n_max_v 1.07897, x1n_min_v 0.650826, x2p_max_v 0.984524, x2p_min_v 0.829509, x2n_max_v 0.983455, x2n_min_v 0.826939, clock_periods 292, windows 3, error_pct_fs 0, error_mean_pct_fs 0, error_spread_pct_fs 0, model_error_mean_pct_fs 0.004, model_spread_pct_fs 0.0061, agreement_pct_fs 0.004 |
| dc | ff_hot_rchigh | ff_hot_rchigh_dc_fs_-0.5 | phase1_noise_v2 2.3378e-09, phase1_floor_v2 2.9035e-09, phase1_noise_over_floor 0.8052, phase2_noise_v2 4.0893e-10, phase2_floor_v2 2.9035e-09, phase2_noise_over_floor 0.1408, blocks_cpu_s 45.95, x1_peak_v 1.10638, t_ready 1.61266e-05, x1p_max_v 1.10638, x1p_min_v 0.696268, x1n_max_v 1.09808, x1n_min_v 0.700393, x2p_max_v 0.964503, x2p_min_v 0.8031, x2n_max_v 1.00582, x2n_min_v 0.856298, clock_periods 292, windows 3, error_pct_fs 0, error_mean_pct_fs 0, error_spread_pct_fs 0, model_error_mean_pct_fs 0.0061, model_spread_pct_fs 0, agreement_pct_fs 0.0061 |
| dc | ff_hot_rchigh | ff_hot_rchigh_dc_fs_0.5 | phase1_noise_v2 2.3378e-09, phase1_floor_v2 2.9035e-09, phase1_noise_over_floor 0.8052, phase2_noise_v2 4.0893e-10, phase2_floor_v2 2.9035e-09, phase2_noise_over_floor 0.1408, blocks_cpu_s 46.69, x1_peak_v 1.10102, t_ready 1.61266e-05, x1p_max_v 1.10102, x1p_min_v 0.700152, x1n_max_v 1.10511, x1n_min_v 0.695348, x2p_max_v 1.00714, x2p_min_v 0.829689, x2n_max_v 0.989219, x2n_min_v 0.803843, clock_periods 292, windows 3, error_pct_fs 0, error_mean_pct_fs 0, error_spread_pct_fs 0, model_error_mean_pct_fs 0.004, model_spread_pct_fs 0.0061, agreement_pct_fs 0.004 |
| wake_short | ff_hot_lowv | ff_hot_lowv_enable_phase_0.48 | both_high_max 4.56507e-09, refp_peak_ua 0.00377094, clock_periods 11, ready_only_us 13.751, settled_us 5.916, ready_us 13.751, settle_margin_us 7.834 |
| wake_short | ff_hot_lowv | ff_hot_lowv_enable_phase_0.52 | both_high_max 4.56507e-09, refp_peak_ua 0.00377094, clock_periods 10, ready_only_us 17.501, settled_us 5.76, ready_us 17.501, settle_margin_us 11.741 |
| wake_short | ss_cold_rclow | ss_cold_rclow_enable_phase_0.48 | both_high_max 4.67319e-09, refp_peak_ua 0.00876139, clock_periods 11, ready_only_us 13.752, settled_us 5.916, ready_us 13.752, settle_margin_us 7.835 |
| wake_short | ss_cold_rclow | ss_cold_rclow_enable_phase_0.52 | both_high_max 4.67319e-09, refp_peak_ua 0.00876139, clock_periods 10, ready_only_us 17.502, settled_us 5.76, ready_us 17.502, settle_margin_us 11.742 |
| wake_short | ff_hot_rchigh | ff_hot_rchigh_enable_phase_0.48 | both_high_max 3.32464e-09, refp_peak_ua 0.00945844, clock_periods 11, ready_only_us 13.751, settled_us 5.916, ready_us 13.751, settle_margin_us 7.834 |
| wake_short | ff_hot_rchigh | ff_hot_rchigh_enable_phase_0.52 | both_high_max 3.32464e-09, refp_peak_ua 0.00945844, clock_periods 10, ready_only_us 17.501, settled_us 5.76, ready_us 17.501, settle_margin_us 11.74 |

Rows that `signoff sim` judged at these crossings:

| bench | crossing | row | verdict |
|---|---|---|---|
| switch | ss_cold | switch_ron | met on the schematic: 3.34712 kohm (at most 5) at ss_cold |
| switch | ff_hot_lowv | switch_ron | met on the schematic: 1.04732 kohm (at most 5) at ff_hot_lowv |
| switch | ss_cold_rclow | switch_ron | met on the schematic: 3.34712 kohm (at most 5) at ss_cold_rclow |
| switch | ff_hot_rchigh | switch_ron | met on the schematic: 0.792115 kohm (at most 5) at ff_hot_rchigh |
| ota1 | ss_cold | ota1_gain | met on the schematic: 73.40152 dB (at least 66) at ss_cold |
| ota1 | ss_cold | ota1_pm | met on the schematic: 96.9276 deg (at least 60) at ss_cold |
| ota1 | ss_cold | ota1_cm_pm | met on the schematic: 90.1412 deg (at least 45) at ss_cold |
| ota1 | ss_cold | ota1_gain_swing | met on the schematic: 71.8586 dB (at least 66) at ss_cold |
| ota1 | ff_hot_lowv | ota1_gain | met on the schematic: 70.98137 dB (at least 66) at ff_hot_lowv |
| ota1 | ff_hot_lowv | ota1_pm | met on the schematic: 90.3744 deg (at least 60) at ff_hot_lowv |
| ota1 | ff_hot_lowv | ota1_cm_pm | met on the schematic: 89.44182 deg (at least 45) at ff_hot_lowv |
| ota1 | ff_hot_lowv | ota1_gain_swing | missed on the schematic: 63.7494 dB (at least 66) at ff_hot_lowv |
| ota1 | ss_cold_rclow | ota1_gain | met on the schematic: 73.40152 dB (at least 66) at ss_cold_rclow |
| ota1 | ss_cold_rclow | ota1_pm | met on the schematic: 95.84798 deg (at least 60) at ss_cold_rclow |
| ota1 | ss_cold_rclow | ota1_cm_pm | met on the schematic: 90.13461 deg (at least 45) at ss_cold_rclow |
| ota1 | ss_cold_rclow | ota1_gain_swing | met on the schematic: 71.8586 dB (at least 66) at ss_cold_rclow |
| ota1 | ff_hot_rchigh | ota1_gain | met on the schematic: 71.44275 dB (at least 66) at ff_hot_rchigh |
| ota1 | ff_hot_rchigh | ota1_pm | met on the schematic: 89.18251 deg (at least 60) at ff_hot_rchigh |
| ota1 | ff_hot_rchigh | ota1_cm_pm | met on the schematic: 89.1965 deg (at least 45) at ff_hot_rchigh |
| ota1 | ff_hot_rchigh | ota1_gain_swing | met on the schematic: 69.6749 dB (at least 66) at ff_hot_rchigh |
| ota2 | ss_cold | ota2_pm | met on the schematic: 87.75214 deg (at least 60) at ss_cold |
| ota2 | ss_cold | ota2_cm_pm | met on the schematic: 88.63187 deg (at least 45) at ss_cold |
| ota2 | ff_hot_lowv | ota2_pm | met on the schematic: 87.37552 deg (at least 60) at ff_hot_lowv |
| ota2 | ff_hot_lowv | ota2_cm_pm | met on the schematic: 88.96967 deg (at least 45) at ff_hot_lowv |
| ota2 | ss_cold_rclow | ota2_pm | met on the schematic: 87.83189 deg (at least 60) at ss_cold_rclow |
| ota2 | ss_cold_rclow | ota2_cm_pm | met on the schematic: 89.29746 deg (at least 45) at ss_cold_rclow |
| ota2 | ff_hot_rchigh | ota2_pm | met on the schematic: 87.32363 deg (at least 60) at ff_hot_rchigh |
| ota2 | ff_hot_rchigh | ota2_cm_pm | met on the schematic: 88.60502 deg (at least 45) at ff_hot_rchigh |
| integ1_step | ss_cold | dac_step | met on the schematic: 0.0317787 % FS (at most 1) at ss_cold |
| integ1_step | ff_hot_lowv | dac_step | met on the schematic: 0.0388394 % FS (at most 1) at ff_hot_lowv |
| integ1_step | ss_cold_rclow | dac_step | met on the schematic: 0.0248086 % FS (at most 1) at ss_cold_rclow |
| integ1_step | ff_hot_rchigh | dac_step | met on the schematic: 0.0409235 % FS (at most 1) at ff_hot_rchigh |
| comp | ss_cold | comp_decision | met on the schematic: 2.944103 ns (at most 5) at ss_cold |
| comp | ss_cold | comp_window | missed on the schematic: 5.756528 ns (at least 10) at ss_cold |
| comp | ss_cold | comp_sign | met on the schematic: 1 (at least 1) at ss_cold |
| comp | ff_hot_lowv | comp_decision | met on the schematic: 1.910564 ns (at most 5) at ff_hot_lowv |
| comp | ff_hot_lowv | comp_window | missed on the schematic: 2.724555 ns (at least 10) at ff_hot_lowv |
| comp | ff_hot_lowv | comp_sign | met on the schematic: 1 (at least 1) at ff_hot_lowv |
| comp | ss_cold_rclow | comp_decision | met on the schematic: 2.701763 ns (at most 5) at ss_cold_rclow |
| comp | ss_cold_rclow | comp_window | missed on the schematic: 4.391052 ns (at least 10) at ss_cold_rclow |
| comp | ss_cold_rclow | comp_sign | met on the schematic: 1 (at least 1) at ss_cold_rclow |
| comp | ff_hot_rchigh | comp_decision | met on the schematic: 1.428776 ns (at most 5) at ff_hot_rchigh |
| comp | ff_hot_rchigh | comp_window | missed on the schematic: 1.676131 ns (at least 10) at ff_hot_rchigh |
| comp | ff_hot_rchigh | comp_sign | met on the schematic: 1 (at least 1) at ff_hot_rchigh |
| clkgen | ss_cold | clock_gap | met on the schematic: 24 ns (at least 10) at ss_cold |
| clkgen | ff_hot_lowv | clock_gap | met on the schematic: 19.55 ns (at least 10) at ff_hot_lowv |
| clkgen | ss_cold_rclow | clock_gap | met on the schematic: 19.25 ns (at least 10) at ss_cold_rclow |
| clkgen | ff_hot_rchigh | clock_gap | met on the schematic: 13.45 ns (at least 10) at ff_hot_rchigh |
| pd | ss_cold | pd_current | met on the schematic: 0.227088 nA (at most 500) at ss_cold |
| pd | ff_hot_lowv | pd_current | met on the schematic: 1.286294 nA (at most 500) at ff_hot_lowv |
| pd | ss_cold_rclow | pd_current | met on the schematic: 0.2270879 nA (at most 500) at ss_cold_rclow |
| pd | ff_hot_rchigh | pd_current | met on the schematic: 1.653755 nA (at most 500) at ff_hot_rchigh |
| dc | ff_hot_lowv | dc_mean | met on the schematic: 0.0061 % FS (at least -0.5, at most 0.5) at ff_hot_lowv dc_fs=-0.5; 2 values from 0.0061 to 0.0061 |
| dc | ff_hot_lowv | model_agreement | met on the schematic: -0.0061 % FS (at least -0.2, at most 0.2) at ff_hot_lowv dc_fs=-0.5; 2 values from -0.0061 to 0.002 |
| dc | ss_cold_rclow | dc_mean | met on the schematic: 0.0061 % FS (at least -0.5, at most 0.5) at ss_cold_rclow dc_fs=-0.5; 2 values from 0 to 0.0061 |
| dc | ss_cold_rclow | model_agreement | met on the schematic: -0.0061 % FS (at least -0.2, at most 0.2) at ss_cold_rclow dc_fs=-0.5; 2 values from -0.0061 to 0.004 |
| dc | ff_hot_rchigh | dc_mean | met on the schematic: 0 % FS (at least -0.5, at most 0.5) at ff_hot_rchigh dc_fs=-0.5; 2 values from 0 to 0 |
| dc | ff_hot_rchigh | model_agreement | met on the schematic: 0.0061 % FS (at least -0.2, at most 0.2) at ff_hot_rchigh dc_fs=-0.5; 2 values from 0.004 to 0.0061 |
| wake_short | ff_hot_lowv | wake_short | met on the schematic: 17.501 us (at most 20) at ff_hot_lowv enable_phase=0.52; 2 values from 13.751 to 17.501 |
| wake_short | ff_hot_lowv | wake_short_settled | met on the schematic: 7.834 us (at least 0) at ff_hot_lowv enable_phase=0.48; 2 values from 7.834 to 11.741 |
| wake_short | ff_hot_lowv | wake_short_latches | met on the schematic: 4.565071e-09 (at most 0.01) at ff_hot_lowv enable_phase=0.48; 2 values from 4.5651e-09 to 4.5651e-09 |
| wake_short | ff_hot_lowv | wake_short_refp | met on the schematic: 0.003770941 uA (at most 1) at ff_hot_lowv enable_phase=0.48; 2 values from 0.0037709 to 0.0037709 |
| wake_short | ss_cold_rclow | wake_short | met on the schematic: 17.502 us (at most 20) at ss_cold_rclow enable_phase=0.52; 2 values from 13.752 to 17.502 |
| wake_short | ss_cold_rclow | wake_short_settled | met on the schematic: 7.835 us (at least 0) at ss_cold_rclow enable_phase=0.48; 2 values from 7.835 to 11.742 |
| wake_short | ss_cold_rclow | wake_short_latches | met on the schematic: 4.673187e-09 (at most 0.01) at ss_cold_rclow enable_phase=0.48; 2 values from 4.6732e-09 to 4.6732e-09 |
| wake_short | ss_cold_rclow | wake_short_refp | met on the schematic: 0.008761394 uA (at most 1) at ss_cold_rclow enable_phase=0.48; 2 values from 0.0087614 to 0.0087614 |
| wake_short | ff_hot_rchigh | wake_short | met on the schematic: 17.501 us (at most 20) at ff_hot_rchigh enable_phase=0.52; 2 values from 13.751 to 17.501 |
| wake_short | ff_hot_rchigh | wake_short_settled | met on the schematic: 7.834 us (at least 0) at ff_hot_rchigh enable_phase=0.48; 2 values from 7.834 to 11.74 |
| wake_short | ff_hot_rchigh | wake_short_latches | met on the schematic: 3.324639e-09 (at most 0.01) at ff_hot_rchigh enable_phase=0.48; 2 values from 3.3246e-09 to 3.3246e-09 |
| wake_short | ff_hot_rchigh | wake_short_refp | met on the schematic: 0.009458438 uA (at most 1) at ff_hot_rchigh enable_phase=0.48; 2 values from 0.0094584 to 0.0094584 |

## This record

The tables above come from `make crossings` on commit bcc05e5 (integ1 with 1.5 pF units, extracted; rstdrv releasing the reset into phase 1; the 22.87 um replica tail of ota1's CMFB; CLK drawn with its wrap 400 ns before the rising edge and a corner every 2 ns through the phase edges), the only job on the machine: 62 minutes of wall time, 117 CPU minutes. The dc runs took 687 to 1031 CPU s each and the wake_short runs 221 to 285.

- The wake rows are judged on wake_short, the wake deck with a corner every 0.1 ns from 1 ns before to 40 ns after each CLK edge, and are met at every crossing: the integrators settle 7.834 to 7.835 us before READY with ENABLE at phase 0.48 and 11.740 to 11.742 us before it at 0.52. Read with `python3 scripts/wake_step.py` from the same runs, the common modes step by at most 4.08 mV (x1, ss_cold_rclow) and 4.87 mV (x2, ss_cold_rclow) from one clock to the next, within half the 10 mV band, and none ends further than 5.77 mV from its final value. On commit 29828ef the same crossings with the CI deck's ordinary steps missed at ff_hot_lowv and ff_hot_rchigh, where x2's common mode drifted by 13 to 18 mV after the release: a charge error of the ordinary steps on the floating CMFB nodes, gone with short steps (note Wake: the common-mode step at the reset release). The CI wake bench keeps its ordinary steps at tt, ss_cold and ff_hot, where it settles 7.834 us before READY; with short steps it costs about eight times the CPU (280 against 36 CPU s at ff_hot_rchigh, phase 0.48).
- The dc bench meets both rows at every crossing. The largest error is 0.0061% FS and the largest agreement 0.0061% FS.
- ota1's gain over the swing (VCM ± 0.25 V per side) is 63.75 dB at ff_hot_lowv against 66 dB: missed, and listed in signoff/pending (row crossing_gain_swing). The block bench does not use the top-level decks and reads the same figure as on commit 6a2e465.
- The comparator window minus the decision time for 0.1 mV misses at every crossing (1.68 to 5.76 ns against 10 ns), as it does at the sign-off corners (pending row comp_window).
