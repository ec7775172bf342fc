# Comparator offset

We measure the input-referred offset of one comparator at tt and 0.9 V common mode over 30 fixed-seed mismatch samples (schematic of comp). Every decision starts from reset, with both inputs sampled onto 0.5 pF that floats while the comparator fires. The trip point is bisected from ±40 mV to 4.9 uV with transient steps of at most 0.02 ns, and a sample counts only if its decisions at 0.05, 0.5 and 5 mV either side of the trip point have the right sign. This record is written by `make comp-offset`, and the note Comparator offset bench gives the step-size check.

## Result

| samples | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) | budget (mV) | CPU per sample (s) |
|---|---|---|---|---|---|
| 30 | -1.951 | 5.692 | 19.028 | 15 | 5.48 |

The budget is the comparator's 3 sigma offset in the Blocks section of the architecture document.

## Samples

| sample | offset (mV) | monotonic | CPU (s) |
|---|---|---|---|
| 1 | -5.4858 | yes | 5.22 |
| 2 | -3.0835 | yes | 5.38 |
| 3 | 5.4126 | yes | 6.01 |
| 4 | -1.3501 | yes | 5.83 |
| 5 | -5.5200 | yes | 5.53 |
| 6 | 1.8823 | yes | 5.33 |
| 7 | -3.1323 | yes | 5.28 |
| 8 | -7.8003 | yes | 6.01 |
| 9 | -4.2749 | yes | 5.30 |
| 10 | -4.8999 | yes | 6.08 |
| 11 | 2.2339 | yes | 5.61 |
| 12 | 0.8276 | yes | 5.76 |
| 13 | 1.5454 | yes | 5.95 |
| 14 | -7.8931 | yes | 5.61 |
| 15 | 1.8530 | yes | 5.40 |
| 16 | -0.0952 | yes | 5.30 |
| 17 | -13.0151 | yes | 5.46 |
| 18 | -8.0103 | yes | 5.24 |
| 19 | 0.3882 | yes | 5.68 |
| 20 | 3.4497 | yes | 5.40 |
| 21 | -1.3501 | yes | 5.31 |
| 22 | -15.0269 | yes | 5.46 |
| 23 | -0.5542 | yes | 5.01 |
| 24 | 8.7817 | yes | 5.87 |
| 25 | -1.4478 | yes | 5.10 |
| 26 | -5.2661 | yes | 5.84 |
| 27 | 8.9282 | yes | 5.20 |
| 28 | 1.6284 | yes | 5.05 |
| 29 | 2.4292 | yes | 4.92 |
| 30 | -9.6753 | yes | 5.26 |
