# First-integrator noise against its budget

The model takes its noise from `.noise` runs of the first integrator at each corner (`python3 -m cadtrilevel.blocks`, every figure an estimate from .noise). Each is the charge noise on Cs1 and Cd1 referred to the input u, and the in-band part is the per-clock variance over the oversampling ratio of 128. The OTA's noise is read with the integrating-phase network, in which both Cs1 and Cd1 sit on the virtual ground and the OTA noise is integrated twice.

## The kT/C floor

The sampled charge noise is taken as the larger of its `.noise` figure and kT/C in each phase:

    floor     = Σ over both sides of kT (Cs1 + Cd1) / Cs1²
    ktc1_v2   = max(phase 1 .noise, floor) + max(phase 2 switch .noise, floor)

Phase 1's figure is the whole phase-1 total, and phase 2's is its part outside the OTA. The floor is needed because the kit's MOS noise model under-reads a switch in triode: a transmission gate on 2 pF gives about 0.84 kT/C in `.noise`, where two ideal 1 kOhm resistors give 0.999, while the charge left on a capacitor carries at least kT/C whatever the switch. With Cd1 = Cs1 the two floors together are 8kT/(Cs1·OSR) in band, the budget's own estimate. The block runs print both sides of each comparison (phaseN_noise_v2, phaseN_floor_v2, phaseN_noise_over_floor), and still stop if phase 1 leaves 0.3 to 3 times its floor, because the floor would hide switches that make no noise.

We check the path on a stand-in integ1 with 1 kOhm resistors as switches and an ideal amplifier (test cases of the block characterisation). The same noise deck and code read 0.986 to 0.996 of the floor in both phases there, also with an unequal Cd1.

## Figures

The figures come from the model bench of the clean-clone CI run of commit 45ceafc, with the extracted integ1 and the schematics of the other blocks.

| per clock (1e-9 V²) | ss_cold | tt | ff_hot |
|---|---|---|---|
| phase 1 .noise, whole | 3.70 | 6.39 | 8.65 |
| phase 2 .noise, switches | 1.44 | 2.30 | 3.34 |
| floor of each phase | 5.60 | 8.13 | 11.04 |
| phase 1 .noise over its floor | 0.662 | 0.785 | 0.784 |
| phase 2 .noise over its floor | 0.257 | 0.283 | 0.303 |

The floor wins in both phases at every corner. At tt the kT/C part rises from 0.68 to 1.27e-10 V² in band, and with the OTA's thermal noise at 0.78 and its flicker noise from 5.86 Hz at 0.57 the sum is 2.62e-10 V², above the budget's thermal total of 2.4e-10 V² at 85 C. The flicker noise is integrated from the lower edge of bin 2 (1.5 bins of 3.906 Hz), the lowest frequency that the SNDR counts, which for a 1/f density is 12% more than from the earlier lower limit of 10 Hz.

With this noise the model's worst SNDR at −3 dBFS and 1 kHz over 16 seeds at each of three offsets of the first integrator (the file's and ±6 mV) is 85.72, 84.82 and 84.21 dB at ss_cold, tt and ff_hot, with medians of 86.60, 86.01 and 85.57 dB. This meets the specification's 84 dB by 0.21 dB at ff_hot and misses the stretch of 88 dB.

## Earlier figures

Before the floor, with the flicker integrated from 10 Hz and one model run at seed 1 and the systematic offset, the CI run of commit b184451 gave the in-band figures below (1e-10 V²) and 86.4, 87.5 and 85.9 dB at tt, ss_cold and ff_hot. These were best cases.

| in-band noise (1e-10 V²) | ss_cold | tt | ff_hot |
|---|---|---|---|
| kT/C of Cs1 and Cd1, .noise alone | 0.40 | 0.68 | 0.94 |
| ota1 thermal | 0.52 | 0.78 | 1.01 |
| ota1 flicker, 10 Hz to 1 kHz | 0.55 | 0.54 | 0.56 |
| sum | 1.47 | 2.00 | 2.51 |

The first remedies are a wider input pair for the flicker part and a larger Cs1 and Cd1 for the thermal part, both of which cost area and settling.
