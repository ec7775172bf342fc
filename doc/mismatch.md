# DC error over mismatch

The dc bench at tt with +0.5 and -0.5 FS over 8 fixed-seed mismatch samples
(schematic, or extracted where a cell is drawn). Written by `make mismatch`.

| dc_fs | sample | error (% FS) | x1 peak (V) | CPU (s) |
|---|---|---|---|---|
| -0.5 | tt_dc_fs_-0.5_sample_1 | -0.0848 | 1.0727 | 578 |
| -0.5 | tt_dc_fs_-0.5_sample_2 | 0.1453 | 1.1210 | 547 |
| -0.5 | tt_dc_fs_-0.5_sample_3 | -0.1696 | 1.1186 | 545 |
| -0.5 | tt_dc_fs_-0.5_sample_4 | 0.1817 | 1.1184 | 546 |
| -0.5 | tt_dc_fs_-0.5_sample_5 | 0.0484 | 1.1013 | 555 |
| -0.5 | tt_dc_fs_-0.5_sample_6 | -0.1938 | 1.1164 | 508 |
| -0.5 | tt_dc_fs_-0.5_sample_7 | -0.0424 | 1.0813 | 536 |
| -0.5 | tt_dc_fs_-0.5_sample_8 | 0.1575 | 1.1163 | 495 |
| -0.5 | tt_dc_fs_-0.5 | 0.0121 | 1.0859 | 569 |
| 0.5 | tt_dc_fs_0.5_sample_1 | -0.1030 | 1.0670 | 524 |
| 0.5 | tt_dc_fs_0.5_sample_2 | 0.1151 | 1.1149 | 523 |
| 0.5 | tt_dc_fs_0.5_sample_3 | -0.1575 | 1.1151 | 519 |
| 0.5 | tt_dc_fs_0.5_sample_4 | 0.1514 | 1.1112 | 512 |
| 0.5 | tt_dc_fs_0.5_sample_5 | 0.0242 | 1.0841 | 500 |
| 0.5 | tt_dc_fs_0.5_sample_6 | -0.2362 | 1.1137 | 510 |
| 0.5 | tt_dc_fs_0.5_sample_7 | -0.0484 | 1.0732 | 537 |
| 0.5 | tt_dc_fs_0.5_sample_8 | 0.1575 | 1.1101 | 485 |
| 0.5 | tt_dc_fs_0.5 | 0.0061 | 1.0758 | 518 |

The figures below are taken over the mismatch samples alone, without the nominal run.

| dc_fs | samples | mean (% FS) | sigma (% FS) | least | greatest |
|---|---|---|---|---|---|
| -0.5 | 8 | 0.0053 | 0.1495 | -0.1938 | 0.1817 |
| 0.5 | 8 | -0.0121 | 0.1483 | -0.2362 | 0.1575 |
