# SNDR margin

The project row sndr_margin asks for 86 dB, 2 dB over the specification's SNDR, on the same figure as the locked row: the model's worst SNDR at −3 dBFS and 1 kHz over 64 seeds at each of three offsets of the first integrator (its systematic value and ±6 mV), 192 runs a corner. It is met at ss_cold and missed at tt and ff_hot, and it stays in signoff/pending with the attempts below.

## Larger first-integrator capacitors

Cs1, Cd1 and Ci1 were raised three times, to 6, 6 and 12 pF per side, by drawing the same 32-unit common-centroid array with 1.5 pF units of 27.39 um square. k1 stays at 0.5 and the switches are unchanged. The integ1 layout was drawn again by its script and passes its configuration (`signoff run signoff/integ1.toml`, SIGNOFF PASS). With three times the load, ota1's unity-gain frequency falls from 2.31 to 1.11 MHz and its slew rate from 3.39 to 1.35 V/us at ff_hot (block runs of the model bench, extracted), which still leaves about 13 time constants in a phase 2 of 1.94 us. The integ1_step bench reads a step error of 0.032% FS at ss_cold against 1%.

The in-band noise at ff_hot, referred to the input (1e-10 V², estimates from .noise with kT/C held at its floor):

| part | budget | 2 pF units of 0.5 pF | 6 pF units of 1.5 pF |
|---|---|---|---|
| kT/C of Cs1 and Cd1 | 1.5 | 1.73 | 0.58 |
| ota1 thermal | 0.5 | 1.02 | 0.46 |
| ota1 flicker | 0.4 | 0.59 | 0.59 |

The flicker part does not move, because it is the OTA's input-referred 1/f noise and the capacitor ratio refers it to u unchanged. Half of it comes from the four CMFB control devices (1.6/10 um fingers), a third from the folding sinks, and the input pair carries less than a tenth (integrating-phase .noise of integ1 at ff_hot, signal band).

Model bench, 192 runs a corner, on the committed integ1 before and after (`signoff sim signoff/cadtrilevel.toml model --corner C`, integ1 extracted):

| corner | worst before | median before | worst after | median after |
|---|---|---|---|---|
| tt | 84.82 | 86.04 | 85.42 | 87.16 |
| ss_cold | 85.01 | 86.60 | 86.27 | 87.65 |
| ff_hot | 84.21 | 85.47 | 84.28 | 86.69 |

The medians rose by 1.1 to 1.2 dB, but the worst run at ff_hot moved by only 0.07 dB.

After the ota1 CMFB replica tail was trimmed to 22.87 um for the wake (note Wake: the common-mode step at the reset release), the clean-clone CI run of commit 0c533bb reads 85.18, 86.09 and 85.02 dB at tt, ss_cold and ff_hot, with medians of 87.03, 87.54 and 86.78 dB. The model bench at the crossing ff_hot_lowv (ff, 85 C, 1.62 V; `signoff sim scripts/crossings.toml model --corner ff_hot_lowv`, commit 6a2e465) reads 85.47 dB, median 87.0 dB. The worst of 192 runs moves by up to 0.7 dB between block parameter sets that differ only in the CMFB level, about the scatter of the tail of 64 seeds, so the attempts below are judged against that scatter. At every corner the worst run sits at the systematic offset (20 to 100 uV), where the median is also lowest (86.06 dB at ff_hot against 86.9 dB at ±6 mV).

## What sets the tail

The ff_hot parameter file of the run above was edited one change at a time and the same 192 runs were run on each copy (`python3 benches/model_bench.py --params FILE` in an empty folder), to find which error the worst run follows.

| change to the ff_hot parameters | worst (dB) | median (dB) |
|---|---|---|
| none | 84.28 | 86.69 |
| ota1 flicker halved | 84.75 | 87.07 |
| ota1 thermal halved | 84.56 | 86.86 |
| kT/C halved | 84.44 | 86.99 |
| ota1 gain +20 dB | 84.69 | 86.74 |
| both OTA gains +20 dB | 85.04 | 86.71 |
| comparator offsets zero | 84.32 | 86.63 |
| capacitor mismatch zero | 84.52 | 86.72 |
| both OTA gains +20 dB and every first-integrator noise halved | 85.43 | 87.65 |
| no noise at all | 86.19 | 88.78 |

With no noise the worst is 86.19 dB at ff_hot, 86.31 dB at tt and 87.26 dB at ss_cold. The noise-free loop still spreads by several dB over the seeds, which then only draw the capacitor mismatch, and near zero offset its worst runs fall to 86 dB. The row is therefore met at ff_hot and tt only if the first integrator makes almost no noise at all. Halving each noise part at once and adding 20 dB of gain to both OTAs, which would take a gain stage and at least twice the capacitors, still gives 85.43 dB.

## Attempts

1. Cs1, Cd1 and Ci1 three times larger, drawn and extracted: worst 85.42, 86.27 and 84.28 dB at tt, ss_cold and ff_hot.
2. ota1's flicker noise halved, the next circuit step (control devices 3.2/20 um with Cc and Cr scaled, which the half of the flicker that they carry suggests), tried on the model first: 84.75 dB at ff_hot and 85.56 dB at tt. It was not built, because the gain is smaller than the scatter of the worst of 64 seeds.
3. All first-integrator noise removed from the model: 86.19 dB at ff_hot and 86.31 dB at tt, the bound for any change to the first integrator.

## The stretch row

The stretch row asks for 88 dB. The loop with no error and no noise (`+ideal`) reads 92.5 dB at an offset of exactly zero, but over offsets from −6 to +6 mV in steps of 0.25 mV it spans 85.6 to 92.5 dB with a median of 88.9 dB, and 10 of the 49 offsets fall below 88 dB (ff_hot parameter file, one seed). A second-order tri-level loop at an OSR of 128 and −3 dBFS therefore does not reach 88 dB over the offset row's range even when ideal. The row is printed as missed.
