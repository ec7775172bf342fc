# Comparator offset

We measure the input-referred offset of one comparator at tt and 0.9 V common mode over 30 fixed-seed mismatch samples (schematic of comp). Every decision starts from reset, with both inputs sampled onto 0.5 pF that floats while the comparator fires. The trip point is bisected from ±40 mV to 4.9 uV with transient steps of at most 0.02 ns, and a sample counts only if its decisions at 0.05, 0.5 and 5 mV either side of the trip point have the right sign. This record is written by `make comp-offset`, and the note Comparator offset bench gives the step-size check.

## Result

| samples | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) | budget (mV) | CPU per sample (s) |
|---|---|---|---|---|---|
| 30 | -1.955 | 5.684 | 19.008 | 15 | 8.24 |

The budget is the comparator's 3 sigma offset in the Blocks section of the architecture document.

## Samples

| sample | offset (mV) | monotonic | CPU (s) |
|---|---|---|---|
| 1 | -5.4858 | yes | 9.43 |
| 2 | -3.0786 | yes | 9.71 |
| 3 | 5.4224 | yes | 8.62 |
| 4 | -1.3452 | yes | 8.24 |
| 5 | -5.5347 | yes | 10.02 |
| 6 | 1.8237 | yes | 8.84 |
| 7 | -3.1274 | yes | 8.45 |
| 8 | -7.7905 | yes | 8.64 |
| 9 | -4.2603 | yes | 7.83 |
| 10 | -4.8950 | yes | 7.12 |
| 11 | 2.2290 | yes | 8.67 |
| 12 | 0.8179 | yes | 8.11 |
| 13 | 1.5356 | yes | 7.13 |
| 14 | -7.8882 | yes | 7.35 |
| 15 | 1.8433 | yes | 7.67 |
| 16 | -0.0806 | yes | 8.84 |
| 17 | -13.0249 | yes | 7.38 |
| 18 | -7.9956 | yes | 7.75 |
| 19 | 0.3735 | yes | 7.12 |
| 20 | 3.4741 | yes | 7.36 |
| 21 | -1.3452 | yes | 6.99 |
| 22 | -15.0415 | yes | 7.46 |
| 23 | -0.5151 | yes | 8.40 |
| 24 | 8.7769 | yes | 8.91 |
| 25 | -1.4429 | yes | 9.18 |
| 26 | -5.3003 | yes | 8.45 |
| 27 | 8.8501 | yes | 9.17 |
| 28 | 1.6235 | yes | 8.33 |
| 29 | 2.3608 | yes | 7.87 |
| 30 | -9.6411 | yes | 8.19 |
