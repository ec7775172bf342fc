# Comparator offset

We measure the input-referred offset of one comparator at tt and 0.9 V common mode over 30 fixed-seed mismatch samples (schematic of comp). Every decision starts from reset, with both inputs sampled onto 0.5 pF that floats while the comparator fires. The trip point is bisected from ±40 mV to 4.9 uV with transient steps of at most 0.02 ns, and a sample counts only if its decisions at 0.05, 0.5 and 5 mV either side of the trip point have the right sign. This record is written by `make comp-offset`, and the note Comparator offset bench gives the step-size check.

## Result

| samples | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) | budget (mV) | CPU per sample (s) |
|---|---|---|---|---|---|
| 30 | -1.121 | 3.237 | 10.831 | 15 | 5.07 |

The budget is the comparator's 3 sigma offset in the Blocks section of the architecture document.

## Samples

| sample | offset (mV) | monotonic | CPU (s) |
|---|---|---|---|
| 1 | -3.1958 | yes | 4.91 |
| 2 | -1.6772 | yes | 5.00 |
| 3 | 3.2153 | yes | 5.00 |
| 4 | -0.6616 | yes | 5.00 |
| 5 | -3.3228 | yes | 4.84 |
| 6 | 1.0571 | yes | 4.99 |
| 7 | -1.7212 | yes | 4.95 |
| 8 | -4.3677 | yes | 4.89 |
| 9 | -2.6196 | yes | 4.67 |
| 10 | -2.8247 | yes | 5.00 |
| 11 | 1.2769 | yes | 4.90 |
| 12 | 0.3101 | yes | 5.08 |
| 13 | 1.0034 | yes | 5.00 |
| 14 | -4.2847 | yes | 5.00 |
| 15 | 0.9741 | yes | 5.18 |
| 16 | -0.1001 | yes | 5.34 |
| 17 | -7.3901 | yes | 5.31 |
| 18 | -4.5435 | yes | 5.07 |
| 19 | 0.2515 | yes | 5.02 |
| 20 | 1.8579 | yes | 4.94 |
| 21 | -0.6714 | yes | 5.60 |
| 22 | -8.6597 | yes | 5.22 |
| 23 | -0.1538 | yes | 5.04 |
| 24 | 4.9438 | yes | 5.15 |
| 25 | -0.9497 | yes | 4.97 |
| 26 | -3.0249 | yes | 4.92 |
| 27 | 4.9585 | yes | 5.12 |
| 28 | 0.9009 | yes | 5.29 |
| 29 | 1.3257 | yes | 5.51 |
| 30 | -5.5444 | yes | 5.11 |
