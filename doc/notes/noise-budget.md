# First-integrator noise against its budget

The model takes its noise from `.noise` runs of the first integrator at each corner (`python3 -m cadtrilevel.blocks`, every figure an estimate from .noise). Each is the charge noise on Cs1 and Cd1 referred to the input u, and the in-band part is the per-clock variance over the oversampling ratio of 128. The OTA's noise is read with the integrating-phase network, in which both Cs1 and Cd1 sit on the virtual ground and the OTA noise is integrated twice.

## The kT/C floor

The sampled charge noise is taken as the larger of its `.noise` figure and kT/C in each phase:

    floor     = Σ over both sides of kT (Cs1 + Cd1) / Cs1²
    ktc1_v2   = max(phase 1 .noise, floor) + max(phase 2 switch .noise, floor)

Phase 1's figure is the whole phase-1 total, and phase 2's is its part outside the OTA. The floor is needed because the kit's MOS noise model under-reads a switch in triode: a transmission gate on 2 pF gives about 0.84 kT/C in `.noise`, where two ideal 1 kOhm resistors give 0.999, while the charge left on a capacitor carries at least kT/C whatever the switch. With Cd1 = Cs1 the two floors together are 8kT/(Cs1·OSR) in band, the budget's own estimate. The block runs print both sides of each comparison (phaseN_noise_v2, phaseN_floor_v2, phaseN_noise_over_floor), and still stop if phase 1 leaves 0.3 to 3 times its floor, because the floor would hide switches that make no noise.

We check the path on a stand-in integ1 with 1 kOhm resistors as switches and an ideal amplifier (test cases of the block characterisation). The same noise deck and code read 0.986 to 0.996 of the floor in both phases there, also with an unequal Cd1.

## Figures at tt

The figures come from `signoff sim signoff/cadtrilevel.toml model --corner tt --out build/helper_model_tt`, run on the working tree after commit 77e3787, with the extracted integ1 and the schematics of the other blocks. No other corner was run with the floor.

| per clock (1e-9 V²) | .noise | floor | ratio |
|---|---|---|---|
| phase 1, whole | 6.39 | 8.13 | 0.785 |
| phase 2, switches | 2.30 | 8.13 | 0.283 |

| in-band noise (1e-10 V²) | tt | budget at 85 C |
|---|---|---|
| kT/C of Cs1 and Cd1, both floors | 1.27 | 1.5 |
| ota1 thermal | 0.78 | 0.5 |
| ota1 flicker, 5.86 Hz to 1 kHz | 0.57 | 0.4 |
| sum | 2.62 | 2.4 |

The floor wins in both phases, and the kT/C part rises from 0.68 to 1.27e-10 V². The flicker noise is integrated from the lower edge of bin 2 (1.5 bins of 3.906 Hz), the lowest frequency that the SNDR counts. For a 1/f density that is 12% more than from the earlier lower limit of 10 Hz. At tt and 27 C the sum already exceeds the budget's thermal total at 85 C, because the OTA's thermal noise is 1.6 times its share and its flicker noise 40% over.

With this noise the model reads 84.82 dB at −3 dBFS and 1 kHz at tt, the worst of 16 seeds at each of three offsets of the first integrator (the file's and ±6 mV), with a median of 86.01 dB. This meets the specification's 84 dB by 0.8 dB and misses the stretch of 88 dB.

## Earlier corners

Earlier runs of the same bench, before the floor, with the flicker integrated from 10 Hz and one model run at seed 1 and the systematic offset, gave the in-band figures below (1e-10 V²) and 86.4, 87.5 and 85.9 dB at tt, ss_cold and ff_hot. These are best cases. ss_cold and ff_hot have not been rerun, and ff_hot, whose OTA noise is largest, is the corner where the 84 dB row is most at risk.

| in-band noise (1e-10 V²) | ss_cold | tt | ff_hot |
|---|---|---|---|
| kT/C of Cs1 and Cd1, .noise alone | 0.40 | 0.68 | 0.94 |
| ota1 thermal | 0.52 | 0.78 | 1.01 |
| ota1 flicker, 10 Hz to 1 kHz | 0.55 | 0.54 | 0.56 |
| sum | 1.47 | 2.00 | 2.51 |

The first remedies are a wider input pair for the flicker part and a larger Cs1 and Cd1 for the thermal part, both of which cost area and settling.
