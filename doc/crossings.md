# Crossings

Each block's shortest bench at slow and cold, and the block benches, the dc bench and the wake bench
at the crossings of the specification's ranges that are not sign-off corners (schematic, or extracted
where a cell is drawn, as `signoff sim` reports). Written by `make crossings`.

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
| ota1 | ss_cold | ss_cold | gain_db 73.3968, pm_deg 90.7371, cm_pm_deg 87.2409, idd_ua 33.2665, ugf_mhz 2.37381, cm_ugf_khz 653.414 |
| ota1 | ff_hot_lowv | ff_hot_lowv | gain_db 70.913, pm_deg 86.0002, cm_pm_deg 86.7945, idd_ua 34.2003, ugf_mhz 2.10224, cm_ugf_khz 552.104 |
| ota1 | ss_cold_rclow | ss_cold_rclow | gain_db 73.3968, pm_deg 89.2247, cm_pm_deg 87.4075, idd_ua 33.2665, ugf_mhz 2.74867, cm_ugf_khz 719.103 |
| ota1 | ff_hot_rchigh | ff_hot_rchigh | gain_db 71.3391, pm_deg 85.6519, cm_pm_deg 86.5094, idd_ua 34.8513, ugf_mhz 1.99756, cm_ugf_khz 536.656 |
| ota2 | ss_cold | ss_cold | gain_db 73.3287, pm_deg 87.7521, cm_pm_deg 88.6319, idd_ua 14.8799, ugf_mhz 1.50796, cm_ugf_khz 406.858 |
| ota2 | ff_hot_lowv | ff_hot_lowv | gain_db 70.2827, pm_deg 87.3755, cm_pm_deg 88.9697, idd_ua 15.2717, ugf_mhz 1.21483, cm_ugf_khz 313.812 |
| ota2 | ss_cold_rclow | ss_cold_rclow | gain_db 73.3287, pm_deg 87.8319, cm_pm_deg 89.2975, idd_ua 14.8799, ugf_mhz 1.45802, cm_ugf_khz 360.139 |
| ota2 | ff_hot_rchigh | ff_hot_rchigh | gain_db 70.9104, pm_deg 87.3236, cm_pm_deg 88.605, idd_ua 15.5464, ugf_mhz 1.26106, cm_ugf_khz 338.001 |
| integ1_step | ss_cold | ss_cold | x1_a 4.48786e-05, x1_b 0.112601, x1_c -0.224688, x1_d 0.337582, step_zero_fs 0.125063, step_plus_fs -0.374766, step_minus_fs 0.624744, step_error_pct 0.0256304 |
| integ1_step | ff_hot_lowv | ff_hot_lowv | x1_a -1.19429e-05, x1_b 0.112431, x1_c -0.22479, x1_d 0.337349, step_zero_fs 0.124936, step_plus_fs -0.374689, step_minus_fs 0.624598, step_error_pct 0.0401911 |
| integ1_step | ss_cold_rclow | ss_cold_rclow | x1_a 6.19764e-05, x1_b 0.112623, x1_c -0.224646, x1_d 0.337588, step_zero_fs 0.125068, step_plus_fs -0.374744, step_minus_fs 0.624705, step_error_pct 0.0294606 |
| integ1_step | ff_hot_rchigh | ff_hot_rchigh | x1_a 4.26301e-05, x1_b 0.112489, x1_c -0.224759, x1_d 0.337453, step_zero_fs 0.124941, step_plus_fs -0.374721, step_minus_fs 0.62468, step_error_pct 0.0319855 |
| comp | ss_cold | ss_cold | t_decide_ns 2.99, sign_ok 1 |
| comp | ff_hot_lowv | ff_hot_lowv | t_decide_ns 1.95, sign_ok 1 |
| comp | ss_cold_rclow | ss_cold_rclow | t_decide_ns 2.74, sign_ok 1 |
| comp | ff_hot_rchigh | ff_hot_rchigh | t_decide_ns 1.46, sign_ok 1 |
| clkgen | ss_cold | ss_cold | gap_ns 24, early_ns 8.75 |
| clkgen | ff_hot_lowv | ff_hot_lowv | gap_ns 19.55, early_ns 5.05 |
| clkgen | ss_cold_rclow | ss_cold_rclow | gap_ns 19.25, early_ns 7.3 |
| clkgen | ff_hot_rchigh | ff_hot_rchigh | gap_ns 13.45, early_ns 3.4 |
| pd | ss_cold | ss_cold | idda_na 0.227048, iddd_na 22.6245, ipin_na 0.00164722 |
| pd | ff_hot_lowv | ff_hot_lowv | idda_na 1.2867, iddd_na 77.2021, ipin_na 0.488766 |
| pd | ss_cold_rclow | ss_cold_rclow | idda_na 0.227047, iddd_na 22.6245, ipin_na 0.00164723 |
| pd | ff_hot_rchigh | ff_hot_rchigh | idda_na 1.65328, iddd_na 149.128, ipin_na 0.523422 |
| dc | ff_hot_lowv | ff_hot_lowv_dc_fs_-0.5 | x1_peak_v 1.07967, mean_fs -0.499879, error_pct_fs 0.0121 |
| dc | ff_hot_lowv | ff_hot_lowv_dc_fs_0.5 | x1_peak_v 1.08753, mean_fs 0.500061, error_pct_fs 0.0061 |
| dc | ss_cold_rclow | ss_cold_rclow_dc_fs_-0.5 | x1_peak_v 1.0656, mean_fs -0.5, error_pct_fs 0 |
| dc | ss_cold_rclow | ss_cold_rclow_dc_fs_0.5 | x1_peak_v 1.09786, mean_fs 0.500182, error_pct_fs 0.0182 |
| dc | ff_hot_rchigh | ff_hot_rchigh_dc_fs_-0.5 | x1_peak_v 1.09266, mean_fs -0.499879, error_pct_fs 0.0121 |
| dc | ff_hot_rchigh | ff_hot_rchigh_dc_fs_0.5 | x1_peak_v 1.08002, mean_fs 0.5, error_pct_fs 0 |
| wake | ff_hot_lowv | ff_hot_lowv_enable_phase_0.48 | both_high_max 4.58573e-09, refp_peak_ua 0.00365025, ready_only_us 13.751, settled_us 5.916, ready_us 13.751, settle_margin_us 7.834 |
| wake | ff_hot_lowv | ff_hot_lowv_enable_phase_0.52 | both_high_max 4.58573e-09, refp_peak_ua 0.00365025, ready_only_us 17.501, settled_us 5.76, ready_us 17.501, settle_margin_us 11.741 |
| wake | ss_cold_rclow | ss_cold_rclow_enable_phase_0.48 | both_high_max 4.67318e-09, refp_peak_ua 0.00913169, ready_only_us 13.751, settled_us 5.916, ready_us 13.751, settle_margin_us 7.835 |
| wake | ss_cold_rclow | ss_cold_rclow_enable_phase_0.52 | both_high_max 4.67318e-09, refp_peak_ua 0.00913169, ready_only_us 17.501, settled_us 5.76, ready_us 17.501, settle_margin_us 11.741 |
| wake | ff_hot_rchigh | ff_hot_rchigh_enable_phase_0.48 | both_high_max 3.32522e-09, refp_peak_ua 0.00973718, ready_only_us 13.75, settled_us 5.916, ready_us 13.75, settle_margin_us 7.834 |
| wake | ff_hot_rchigh | ff_hot_rchigh_enable_phase_0.52 | both_high_max 3.32522e-09, refp_peak_ua 0.00973718, ready_only_us 17.5, settled_us 5.76, ready_us 17.5, settle_margin_us 11.74 |

Rows that `signoff sim` judged at these crossings:

| bench | crossing | row | verdict |
|---|---|---|---|
| switch | ss_cold | switch_ron | met on the schematic: 3.34712 kohm (at most 5) at ss_cold |
| switch | ff_hot_lowv | switch_ron | met on the schematic: 1.04732 kohm (at most 5) at ff_hot_lowv |
| switch | ss_cold_rclow | switch_ron | met on the schematic: 3.34712 kohm (at most 5) at ss_cold_rclow |
| switch | ff_hot_rchigh | switch_ron | met on the schematic: 0.792115 kohm (at most 5) at ff_hot_rchigh |
| ota1 | ss_cold | ota1_gain | met on the schematic: 73.39676 dB (at least 66) at ss_cold |
| ota1 | ss_cold | ota1_pm | met on the schematic: 90.73705 deg (at least 60) at ss_cold |
| ota1 | ss_cold | ota1_cm_pm | met on the schematic: 87.24086 deg (at least 45) at ss_cold |
| ota1 | ff_hot_lowv | ota1_gain | met on the schematic: 70.91304 dB (at least 66) at ff_hot_lowv |
| ota1 | ff_hot_lowv | ota1_pm | met on the schematic: 86.00016 deg (at least 60) at ff_hot_lowv |
| ota1 | ff_hot_lowv | ota1_cm_pm | met on the schematic: 86.79446 deg (at least 45) at ff_hot_lowv |
| ota1 | ss_cold_rclow | ota1_gain | met on the schematic: 73.39676 dB (at least 66) at ss_cold_rclow |
| ota1 | ss_cold_rclow | ota1_pm | met on the schematic: 89.22466 deg (at least 60) at ss_cold_rclow |
| ota1 | ss_cold_rclow | ota1_cm_pm | met on the schematic: 87.4075 deg (at least 45) at ss_cold_rclow |
| ota1 | ff_hot_rchigh | ota1_gain | met on the schematic: 71.33912 dB (at least 66) at ff_hot_rchigh |
| ota1 | ff_hot_rchigh | ota1_pm | met on the schematic: 85.65194 deg (at least 60) at ff_hot_rchigh |
| ota1 | ff_hot_rchigh | ota1_cm_pm | met on the schematic: 86.50938 deg (at least 45) at ff_hot_rchigh |
| ota2 | ss_cold | ota2_pm | met on the schematic: 87.75214 deg (at least 60) at ss_cold |
| ota2 | ss_cold | ota2_cm_pm | met on the schematic: 88.63187 deg (at least 45) at ss_cold |
| ota2 | ff_hot_lowv | ota2_pm | met on the schematic: 87.37552 deg (at least 60) at ff_hot_lowv |
| ota2 | ff_hot_lowv | ota2_cm_pm | met on the schematic: 88.96967 deg (at least 45) at ff_hot_lowv |
| ota2 | ss_cold_rclow | ota2_pm | met on the schematic: 87.83189 deg (at least 60) at ss_cold_rclow |
| ota2 | ss_cold_rclow | ota2_cm_pm | met on the schematic: 89.29746 deg (at least 45) at ss_cold_rclow |
| ota2 | ff_hot_rchigh | ota2_pm | met on the schematic: 87.32363 deg (at least 60) at ff_hot_rchigh |
| ota2 | ff_hot_rchigh | ota2_cm_pm | met on the schematic: 88.60502 deg (at least 45) at ff_hot_rchigh |
| integ1_step | ss_cold | dac_step | met on the schematic: 0.0256304 % FS (at most 1) at ss_cold |
| integ1_step | ff_hot_lowv | dac_step | met on the schematic: 0.0401911 % FS (at most 1) at ff_hot_lowv |
| integ1_step | ss_cold_rclow | dac_step | met on the schematic: 0.0294606 % FS (at most 1) at ss_cold_rclow |
| integ1_step | ff_hot_rchigh | dac_step | met on the schematic: 0.0319855 % FS (at most 1) at ff_hot_rchigh |
| comp | ss_cold | comp_decision | met on the schematic: 2.99 ns (at most 5) at ss_cold |
| comp | ss_cold | comp_sign | met on the schematic: 1 (at least 1) at ss_cold |
| comp | ff_hot_lowv | comp_decision | met on the schematic: 1.95 ns (at most 5) at ff_hot_lowv |
| comp | ff_hot_lowv | comp_sign | met on the schematic: 1 (at least 1) at ff_hot_lowv |
| comp | ss_cold_rclow | comp_decision | met on the schematic: 2.74 ns (at most 5) at ss_cold_rclow |
| comp | ss_cold_rclow | comp_sign | met on the schematic: 1 (at least 1) at ss_cold_rclow |
| comp | ff_hot_rchigh | comp_decision | met on the schematic: 1.46 ns (at most 5) at ff_hot_rchigh |
| comp | ff_hot_rchigh | comp_sign | met on the schematic: 1 (at least 1) at ff_hot_rchigh |
| clkgen | ss_cold | clock_gap | met on the schematic: 24 ns (at least 10) at ss_cold |
| clkgen | ff_hot_lowv | clock_gap | met on the schematic: 19.55 ns (at least 10) at ff_hot_lowv |
| clkgen | ss_cold_rclow | clock_gap | met on the schematic: 19.25 ns (at least 10) at ss_cold_rclow |
| clkgen | ff_hot_rchigh | clock_gap | met on the schematic: 13.45 ns (at least 10) at ff_hot_rchigh |
| pd | ss_cold | pd_current | met on the schematic: 0.2270484 nA (at most 500) at ss_cold |
| pd | ff_hot_lowv | pd_current | met on the schematic: 1.286697 nA (at most 500) at ff_hot_lowv |
| pd | ss_cold_rclow | pd_current | met on the schematic: 0.2270474 nA (at most 500) at ss_cold_rclow |
| pd | ff_hot_rchigh | pd_current | met on the schematic: 1.653275 nA (at most 500) at ff_hot_rchigh |
| dc | ff_hot_lowv | dc_mean | met on the schematic: 0.0121 % FS (at least -0.5, at most 0.5) at ff_hot_lowv dc_fs=-0.5; 2 values from 0.0061 to 0.0121 |
| dc | ff_hot_lowv | model_agreement | not measured: 2 of 2 runs gave no value: at ff_hot_lowv dc_fs=-0.5, no line 'agreement_pct_fs = number' was printed (only: x1_peak_v, cpu_s, mean_fs, error_pct_fs); see build/crossings/dc.ff_hot_lowv/spec/dc/ff_hot_lowv_dc_fs_-0.5/run.log |
| dc | ss_cold_rclow | dc_mean | met on the schematic: 0.0182 % FS (at least -0.5, at most 0.5) at ss_cold_rclow dc_fs=0.5; 2 values from 0 to 0.0182 |
| dc | ss_cold_rclow | model_agreement | not measured: 2 of 2 runs gave no value: at ss_cold_rclow dc_fs=-0.5, no line 'agreement_pct_fs = number' was printed (only: x1_peak_v, cpu_s, mean_fs, error_pct_fs); see build/crossings/dc.ss_cold_rclow/spec/dc/ss_cold_rclow_dc_fs_-0.5/run.log |
| dc | ff_hot_rchigh | dc_mean | met on the schematic: 0.0121 % FS (at least -0.5, at most 0.5) at ff_hot_rchigh dc_fs=-0.5; 2 values from 0 to 0.0121 |
| dc | ff_hot_rchigh | model_agreement | not measured: 2 of 2 runs gave no value: at ff_hot_rchigh dc_fs=-0.5, no line 'agreement_pct_fs = number' was printed (only: x1_peak_v, cpu_s, mean_fs, error_pct_fs); see build/crossings/dc.ff_hot_rchigh/spec/dc/ff_hot_rchigh_dc_fs_-0.5/run.log |
| wake | ff_hot_lowv | wake | met on the schematic: 17.501 us (at most 20) at ff_hot_lowv enable_phase=0.52; 2 values from 13.751 to 17.501 |
| wake | ff_hot_lowv | wake_settled | met on the schematic: 7.834 us (at least 0) at ff_hot_lowv enable_phase=0.48; 2 values from 7.834 to 11.741 |
| wake | ff_hot_lowv | wake_latches | met on the schematic: 4.585733e-09 (at most 0.01) at ff_hot_lowv enable_phase=0.48; 2 values from 4.5857e-09 to 4.5857e-09 |
| wake | ff_hot_lowv | wake_refp | met on the schematic: 0.003650249 uA (at most 1) at ff_hot_lowv enable_phase=0.48; 2 values from 0.0036502 to 0.0036502 |
| wake | ss_cold_rclow | wake | met on the schematic: 17.501 us (at most 20) at ss_cold_rclow enable_phase=0.52; 2 values from 13.751 to 17.501 |
| wake | ss_cold_rclow | wake_settled | met on the schematic: 7.835 us (at least 0) at ss_cold_rclow enable_phase=0.48; 2 values from 7.835 to 11.741 |
| wake | ss_cold_rclow | wake_latches | met on the schematic: 4.673179e-09 (at most 0.01) at ss_cold_rclow enable_phase=0.48; 2 values from 4.6732e-09 to 4.6732e-09 |
| wake | ss_cold_rclow | wake_refp | met on the schematic: 0.00913169 uA (at most 1) at ss_cold_rclow enable_phase=0.48; 2 values from 0.0091317 to 0.0091317 |
| wake | ff_hot_rchigh | wake | met on the schematic: 17.5 us (at most 20) at ff_hot_rchigh enable_phase=0.52; 2 values from 13.75 to 17.5 |
| wake | ff_hot_rchigh | wake_settled | met on the schematic: 7.834 us (at least 0) at ff_hot_rchigh enable_phase=0.48; 2 values from 7.834 to 11.74 |
| wake | ff_hot_rchigh | wake_latches | met on the schematic: 3.325221e-09 (at most 0.01) at ff_hot_rchigh enable_phase=0.48; 2 values from 3.3252e-09 to 3.3252e-09 |
| wake | ff_hot_rchigh | wake_refp | met on the schematic: 0.009737179 uA (at most 1) at ff_hot_rchigh enable_phase=0.48; 2 values from 0.0097372 to 0.0097372 |

## Model agreement at the crossing with the largest DC error

The largest transistor DC error of the crossings above is at ss_cold with resistors and capacitors low (+0.5 FS). We ran the dc command bench there at both signs on the working tree after commit f99ccb8, whose circuits are those of b184451 (`signoff sim scripts/crossings.toml dc --corner ss_cold_rclow`, integ1 extracted, model with its parameters from the block runs at that crossing and its noise off), with the windowed error taken over every window start after 32 settling clocks.

| dc_fs | windows | transistors, worst (% FS) | transistors, mean (% FS) | model, mean (% FS) | agreement (% FS) | CPU (s) |
|---|---|---|---|---|---|---|
| -0.5 | 3 | 0.0061 | 0.0061 | 0.0101 | 0.0040 | 611 |
| +0.5 | 3 | 0.0242 | 0.0202 | 0.0121 | -0.0081 | 583 |

The agreement is within 0.01% FS at both signs, against the specification's 0.2% FS.
