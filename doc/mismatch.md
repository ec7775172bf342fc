# DC error over mismatch

The dc bench at tt over 8 fixed-seed mismatch samples (integ1 extracted, other cells schematic). This record holds the -0.5 FS half of one `make mismatch` run of commit 3893b3c, whose circuits are those of the present design except the StrongARM, which was then resized for offset (8/0.9 and 4/0.15) and has since gone back to 4/0.6 and 2/0.15. The run was stopped before it reached +0.5 FS, so the table is typed from the lines that the sweep printed and not written by the script. The next `make mismatch` run replaces it.

| dc_fs | sample | error (% FS) | x1 peak (V) | CPU (s) |
|---|---|---|---|---|
| -0.5 | nominal | 0.0121 | 1.0870 | 436 |
| -0.5 | 1 | -0.0908 | 1.0759 | 467 |
| -0.5 | 2 | 0.1453 | 1.1281 | 453 |
| -0.5 | 3 | not measured, DP and DN both high in 1 of 290 clocks | | |
| -0.5 | 4 | not measured, DP and DN both high in 2 of 290 clocks | | |
| -0.5 | 5 | 0.0484 | 1.1893 | 394 |
| -0.5 | 6 | not measured, DP and DN both high in 1 of 290 clocks | | |
| -0.5 | 7 | -0.0545 | 1.0850 | 393 |
| -0.5 | 8 | 0.1575 | 1.1189 | 474 |

The five measured samples give a mean of 0.041% FS and a sigma of 0.11% FS, well inside the 0.5% FS limit, but three of eight samples lose the figure to the quantizer fault described in the long comparator window note. +0.5 FS was not run.
