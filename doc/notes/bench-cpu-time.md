The nine top-level transients of the first cut took 534 to 655 CPU s each, 87 of the 100 CPU minutes of a whole signoff run. We profiled a 250 us cut of the dc deck at tt (+0.5 FS, first-cut schematic). It took 415 accepted time points a clock, and half of them were forced by the 0.1 ns pieces that drew each CLK edge. Drawing each edge as four pieces of 0.5 ns and a flat piece of 1 ns, and letting the long decks (dc, sine) take steps of up to 200 ns, leaves 148 points a clock.

| variant, 250 us at tt | time points | CPU (s) |
|---|---|---|
| 0.1 ns pieces, 50 ns steps (first cut) | 26573 | 133 |
| 0.1 ns pieces, 200 ns steps | 23208 | 123 |
| four pieces, 50 ns steps | 12713 | 83 |
| four pieces, 200 ns steps (kept) | 9469 | 73 |
| one straight ramp, 200 ns steps | 6106 | 55 |

The straight ramp was faster still but failed. In the whole sine run at tt the first cut's comparators set DP and DN together in 17 of 322 clocks with a straight ramp and 50 ns steps, and in none with the four pieces and 200 ns steps. The pieces stay in benches/top_bench.inc.

Full-length runs of the first-cut schematic, old settings against the kept ones, give the bound that we hold the change to. The windowed DC figures and the sine amplitude moved by at most 0.015% FS, and the wake times did not move.

| run | old CPU (s) | new CPU (s) | old figure | new figure |
|---|---|---|---|---|
| dc, tt, +0.5 FS | 671 | 301 | -0.0061% FS | -0.0061% FS |
| dc, tt, -0.5 FS | 687 | 304 | 0.0000% FS | 0.0061% FS |
| dc, ff_hot, +0.5 FS | 600 | 284 | -0.0121% FS | -0.0121% FS |
| sine, tt | 845 | 443 | 0.0146% FS | 0.0005% FS |
| wake, ff_hot, three ENABLE phases | 39 to 45 | 21 to 23 | READY 17.5 us, settled 21.4 us | the same |

The sine pair ran on a loaded machine, so its CPU figures are higher than in a quiet signoff run. One code in a window of 256 clocks moves the windowed mean by about 0.006% FS.
