# Bench CPU time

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

## Cutting the top-level decks again

The decks now hold a corner every 2 ns from 3 to 47 ns after each CLK edge (note Transistor records on the 1.5 pF integrator). A dc run at ff_hot_lowv takes 332 accepted time points a clock, and about 300 of them fall within 47 ns of a CLK edge. After every corner ngspice restarts with a tenth of the smaller of the last step and the gap to the next corner, so each 2 ns corner costs four to five points. The still parts of the period, with steps of up to 200 ns, take about 25 points a clock. Device evaluation is three quarters of the analysis time (matrix load 137 of 185 s in the first run below).

We tried four changes on 150 us of the dc deck at ff_hot_lowv, +0.5 FS (the deck of the crossings run of commit bcc05e5 with integ1 extracted), before running any of them at full length.

| change | time points | iterations | analysis CPU (s) | result |
|---|---|---|---|---|
| none | 13221 | 48624 | 107 | reference, run beside one other job |
| seq as its routed gate-level netlist in Icarus through d_cosim | 24597 | 88706 | 178 | costs more, not kept |
| integration by gear in place of trapezoidal | 17604 | 68085 | 111 | costs more, not kept |
| largest step 1 us in place of 200 ns, with bypass | 12928 | 47766 | 75 | 2% fewer points than bypass alone, not kept |
| device bypass (`.option bypass=1`) | 13235 | 48498 | 78 | 27% less, but moves the DC figures, not kept |

The gate-level sequencer ran on the kit's Verilog cell models, with ports mapped as one input and one output vector. Icarus maps a vector's first element to its most significant bit, so the first attempt mapped CLK onto ENABLE and the loop never started. With the mapping fixed, READY rose 3 ns later than with the kit's transistors, but the bridges added about 200 time points a clock around the CLK edges. The delays of the cells (none, or a unit delay) made no difference.

Bypass skips a device whose terminal voltages moved by less than the tolerances since its last evaluation. On the full dc bench at tt (`signoff sim signoff/cadtrilevel.toml dc --corner tt`) it gave an error of −0.0303 and +0.0303% FS at −0.5 and +0.5 FS and a model agreement of 0.0262% FS, where the same bench without bypass, run beside it from the clean clone of commit 59aad88, reads 0.0000% FS and an agreement of at most 0.0040% FS, as that commit's CI run does. The two runs with bypass took 737 and 770 CPU s against 1005 and 992 without it. That is a gain error of about 0.06%, five weights of the window, from device currents that were not brought up to date, so bypass stays off. The 40% cut is not found yet, and the cpu_budget row stays pending with these attempts.

