# First-integrator noise against its budget

The model takes its noise from `.noise` runs of the first integrator at each corner (`python3 -m cadtrilevel.blocks`, every figure an estimate from .noise). Each is the charge noise on Cs1 and Cd1 referred to the input u, and the in-band part is the per-clock variance over the oversampling ratio of 128. The OTA's noise is read with the integrating-phase network, in which both Cs1 and Cd1 sit on the virtual ground and the OTA noise is integrated twice.

## The kT/C floor

The sampled charge noise is taken as the larger of its `.noise` figure and kT/C in each phase:

    floor     = Σ over both sides of kT (Cs1 + Cd1) / Cs1²
    ktc1_v2   = max(phase 1 .noise, floor) + max(phase 2 switch .noise, floor)

Phase 1's figure is the whole phase-1 total, and phase 2's is its part outside the OTA. The floor is needed because the kit's MOS noise model under-reads a switch in triode: a transmission gate on 2 pF gives about 0.84 kT/C in `.noise`, where two ideal 1 kOhm resistors give 0.999, while the charge left on a capacitor carries at least kT/C whatever the switch. With Cd1 = Cs1 the two floors together are 8kT/(Cs1·OSR) in band, the budget's own estimate. The block runs print both sides of each comparison (phaseN_noise_v2, phaseN_floor_v2, phaseN_noise_over_floor), and still stop if phase 1 leaves 0.3 to 3 times its floor, because the floor would hide switches that make no noise.

The path is checked on a stand-in integ1 with 1 kOhm resistors as switches and an ideal amplifier (test cases of the block characterisation). The same noise deck and code read 0.986 to 0.996 of the floor in both phases there, also with an unequal Cd1.

## Figures

The figures come from the model bench of the clean-clone CI run of commit 0c533bb, with the extracted integ1 (Cs1 = Cd1 = 6 pF, Ci1 = 12 pF per side) and the schematics of the other blocks.

| per clock (1e-9 V²) | ss_cold | tt | ff_hot |
|---|---|---|---|
| phase 1 .noise, whole | 1.26 | 2.17 | 2.93 |
| phase 2 .noise, switches | 0.34 | 0.42 | 0.59 |
| floor of each phase | 1.89 | 2.73 | 3.69 |
| phase 1 .noise over its floor | 0.664 | 0.795 | 0.796 |
| phase 2 .noise over its floor | 0.180 | 0.155 | 0.160 |

The floor wins in both phases at every corner. In band, referred to the input:

| in-band noise (1e-10 V²) | budget | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| kT/C of Cs1 and Cd1, at the floor | 1.5 | 0.30 | 0.43 | 0.58 |
| ota1 thermal | 0.5 | 0.22 | 0.34 | 0.46 |
| ota1 flicker, from 5.86 Hz | 0.4 | 0.58 | 0.57 | 0.59 |
| sum | 2.4 | 1.09 | 1.34 | 1.63 |

The flicker noise is integrated from the lower edge of bin 2 (1.5 bins of 3.906 Hz), the lowest frequency that the SNDR counts. It is the one part over its budget, and it did not move with the capacitors, because it is the OTA's own input-referred noise. Half of it comes from the CMFB control devices.

With this noise the model's worst SNDR at −3 dBFS and 1 kHz over 64 seeds at each of three offsets of the first integrator (the file's and ±6 mV) is 86.09, 85.18 and 85.02 dB at ss_cold, tt and ff_hot in that run, with medians of 87.54, 87.03 and 86.78 dB. The model bench on commit e714659, with the same noise and the 23.2 um replica tail in ota1's CMFB, read 86.27, 85.42 and 84.28 dB, so the worst of 192 runs moves by up to 0.7 dB between block parameter sets that differ only in the CMFB level. This meets the specification's 84 dB and misses the project's 86 dB at tt and ff_hot (note SNDR margin).

## Earlier figures

With Cs1 = Cd1 = 2 pF and Ci1 = 4 pF per side, the CI run of commit 45ceafc read per clock a floor of 5.60, 8.13 and 11.04e-9 V² at ss_cold, tt and ff_hot, and in band, at the floor, 1.27e-10 V² of kT/C at tt, 0.78 of ota1 thermal and 0.57 of flicker. Over 16 seeds at each offset the worst SNDR was 85.72, 84.82 and 84.21 dB, and the model bench with 64 seeds on the integ1 of commit ba5a39e gave 85.01, 84.82 and 84.21 dB (note SNDR margin).

Before the floor, with the flicker integrated from 10 Hz and one model run at seed 1 and the systematic offset, the CI run of commit b184451 gave the in-band figures below (1e-10 V²) and 86.4, 87.5 and 85.9 dB at tt, ss_cold and ff_hot. These were best cases.

| in-band noise (1e-10 V²) | ss_cold | tt | ff_hot |
|---|---|---|---|
| kT/C of Cs1 and Cd1, .noise alone | 0.40 | 0.68 | 0.94 |
| ota1 thermal | 0.52 | 0.78 | 1.01 |
| ota1 flicker, 10 Hz to 1 kHz | 0.55 | 0.54 | 0.56 |
| sum | 1.47 | 2.00 | 2.51 |

The larger Cs1, Cd1 and Ci1 have since taken both thermal parts under their budgets. The flicker part comes mostly from the CMFB control devices and the folding sinks, and a wider input pair would not lower it.
