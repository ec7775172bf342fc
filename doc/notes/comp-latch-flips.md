# Code latch flips

The top-level benches set DP and DN together in 1 of about 300 clocks at tt and ss_cold. We reran the dc bench at tt with +0.5 FS and at ss_cold with -0.5 FS, the two failing runs of the clean-clone run of commit 4c682eb, with the same decks and the comparator nodes saved (`signoff sim signoff/cadtrilevel.toml dc`, extracted integ1, commit 968ca8a). Both failed again at the same clocks (129.406 us and 242.688 us), so saving more vectors does not move the time steps.

## What the runs showed

For every clock after the first five, we compared the code of each comparator with the sign of its summing-node difference just before cclk rises.

| run | wrong codes, input above 5 mV | wrong codes, input 1 to 5 mV |
|---|---|---|
| tt, +0.5 FS | 3 (73 to 287 mV) | 5 |
| ss_cold, -0.5 FS | 6 (10 to 241 mV) | 3 |

Only two of the large errors showed as DP and DN together; the others gave a wrong code that the windowed mean took in without a word. In every large error the StrongARM decided the right way 2.2 ns (tt) or 3.0 ns (ss_cold) after the CLK edge, and the SR latch then flipped at the close of the window, 6.7 to 14 ns after the edge. The simulator crossed the fall of cclk in a single step: over 292 clocks that step was 1.68 ns (median) at tt and 2.93 ns at ss_cold. After the flip, the clock nodes rang from one time point to the next, which is the trapezoidal rule running over an edge far shorter than its step.

The cause is the step control and not the circuit. Every device and wire capacitor on these nodes holds a few fC, below the truncation tolerance of 70 fC (trtol 7 times chgtol 1e-14), so nothing cuts the step at an internal edge. In a step that long against the regeneration time of the latch, both states of a latch solve the step equations. The iteration can end in either one when the inputs of the latch switch in the same step.

## Runs that did not cure it

Each run was a copy of one of the two failing decks with a single change, and none was a bench change. The count is of latch flips, that is, the StrongARM right and the code wrong.

| change | tt, +0.5 FS | ss_cold, -0.5 FS | cpu_s (tt) |
|---|---|---|---|
| none | 3 | 6 | 613 |
| default reltol, vntol and abstol | 7 | 10 | 917 |
| chgtol 1e-15 | 2 | 8 | 833 |
| Gear integration | 32 | 20 | 1015 |
| trapezoidal xmu 0.4 | 2 | 11 | 629 |
| cclk held high until CLK rises, so the latch closes in the fine steps at the CLK edge | 6 | 3 | 679 |

With cclk held through phase 2, the flips moved to the rise of phase 2 (22 to 26 ns after the edge at tt, 40 to 46 ns at ss_cold). There the summing arrays are reset in one step of 2 to 3 ns, and the held StrongARM flipped. So a held latch flips too when the simulator crosses a nearby edge in one long step.

## Fix

The code latch now holds its state as charge. keep is a 50 fF node written by strong devices and held by a keeper of 0.42/15 NMOS and 0.42/4 hvt PMOS, 1.9 to 4.2 uA at tt, ss_cold and ff_hot (operating points of the devices alone). With the writers off, keep can move by at most 0.09 V per ns of step, so no step short of 10 ns takes it across the threshold.

With that change alone, the six dc runs gave no flip at the window close. But a held StrongARM flipped 13 times, each time in a single step of 1.2 to 2.6 ns: 11 times at ss_cold, 10 to 11 ns after the edge, and twice at tt, 5.6 ns after it. That is where the clock generator begins to close the window. The open latch followed the flip in 12 of the 13, and the sine run at ss_cold still set DP and DN together in 1 of 322 clocks. So a capture flag now shuts the writers once the output agrees with the StrongARM (set with keep_n low, or reset with q low). The flag is cleared while cclk is low and held by its own 50 fF in between.

## Results

All runs are `signoff sim signoff/cadtrilevel.toml dc --corner C --at dc_fs=X` and `... sine --corner C` with integ1 extracted and the rest schematic, on the StrongARM of 4/0.6 and 2/0.15. They ran as nine at once on the 8-core machine.

| run | figure | latch flips | held StrongARM flips | cpu_s |
|---|---|---|---|---|
| dc, tt, +0.5 FS | error 0.0061% FS | 0 | 0 | 629 |
| dc, tt, -0.5 FS | error 0.0121% FS | 0 | 0 | 638 |
| dc, ss_cold, +0.5 FS | error 0.0121% FS | 0 | 1, not heard | 644 |
| dc, ss_cold, -0.5 FS | error 0.0000% FS | 0 | 1, not heard | 627 |
| dc, ff_hot, +0.5 FS | error 0.0061% FS | 0 | 0 | 599 |
| dc, ff_hot, -0.5 FS | error 0.0182% FS | 0 | 0 | 607 |
| sine, tt | amplitude error -0.004% FS | not saved | not saved | 666 |
| sine, ss_cold | amplitude error 0.001% FS | not saved | not saved | 692 |
| sine, ff_hot | amplitude error -0.028% FS | not saved | not saved | 676 |

No run set DP and DN together. The comp bench gives t_decide_ns of 1.61 at tt, 2.99 at ss_cold and 1.36 at ff_hot, against 1.15, 1.87 and 0.96 before. That is the extra gate and the 50 fF, and it leaves 0.8 ns of the 2.2 ns window at ff_hot. The pd bench at ff_hot gives 1.65 nA, and the comparator fault patch, regenerated for the new latch, still fails it with 876 nA (schematic).

## Still open

Up to 14 codes in each dc run (none at ss_cold) still differ from the sign of an input of at most 9.3 mV, with the StrongARM itself deciding the other way. The comparator has no offset there at 0.9 V common mode without mismatch. The steps during the decision are 0.1 to 0.5 ns, where the comparator offset bench found wrong signs for inputs up to 5 mV with a 0.1 ns limit. So these errors are probably numerical too, but that was not shown. They act like a comparator offset within its 15 mV budget, and the loop takes them as it would a real offset.

The window is still the short one. A window of tens of ns tried on this latch set DP and DN together at ss_cold, where the window close falls in steps of about 20 ns (long comparator window note).
