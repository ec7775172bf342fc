# Transistor records on the 1.5 pF integrator

`make spectrum` on commit 6a2e465 (integ1 extracted with its 1.5 pF units, rstdrv releasing the reset into phase 1) gave records far from the model at both corners:

| corner | transistors, mean of 4 records | model, same tone phases, noise off | spread of 16 model groups |
|---|---|---|---|
| tt | 32.72 dB | 85.61 dB | 84.94 to 90.51 dB |
| ss_cold | 38.48 dB | 86.81 dB | 83.17 to 89.15 dB |

The transistor spectra have a white floor near −40 dBc a bin across the band, where the model's noise is shaped (spectrum plots of the datasheet). The same records on commit ee41ae3, with the 0.5 pF units and the earlier rstdrv, read 88.03 and 89.48 dB.

## Where the records break

A sinc3 filter of 32 taps on each record, with a sine and DC fitted over each block of 64 codes, leaves a residual of 0.1 to 0.4 mV in almost every block up to code 832 to 1088 (one block of 1.2 mV at ss_cold), as in the model's codes (0.5 mV over the whole record). From there on the residual is 1 to 15 mV, the fitted amplitude falls by up to 3.5% and DC offsets of up to 13 mV come and go. The break falls 3.5 to 4.5 ms into the run in all eight records, at both corners and every tone phase. The wrong decisions against the comparator input at the clock edge rose to 39 to 70 a record, and after the break some are against inputs of 30 to 99 mV, where the comparators decide within 3 ns on their own bench.

The CI sine runs end at 1.275 ms. A sine run at tt on the same commit gives the same residual as the model (0.48 mV) and an amplitude error of −0.0083% FS.

## A reset pulse at a phase 1 edge

The tt record at tone phase 0 was run again to 0.25 ms with integ1's nodes and rsta saved (`build/diag`, ngspice run directly on the record's netlist). At 242.713 us, 25.5 ns after CLK rises, ngspice took one step of 3.4 ns in which ph1 went from 0 to 1.73 V. At that time point the rstdrv latch node held sat at 1.26 V, its output rsta at 1.66 V, and x1p and x1n moved 17 and 29 mV towards VCM through integ1's reset switches. 1.4 ns later held was back at 0.18 V. The run gave the same point with more nodes saved, so it is a fixed event of that step history.

- rstdrv alone, with rst low and an ideal ph1 of 1 ns edges, over 12 ms with the deck's options: held never exceeds 3.4 mV.
- The same record with CLK drawn with a corner every 1 ns from 14 to 41 ns after each edge, so that no step crosses a phase edge in more than 1 ns: no pulse on rsta in 0.25 ms, with 2.6 times the time points and 1.4 times the CPU.

Nothing in the circuit couples ph1 onto held, which sits behind a closed hold gate at that time. We take the pulse as numerical: a step that crosses a fast phase edge whole lets the solver settle the latch of held, heldb and heldf on a point of the other state, which the next step undoes. The earlier rstdrv, two inverters from the sequencer's rst, had no node that a step could flip this way, and ph1 did not reach it. The comparators' code latches flipped the same way under long steps (note Code latch flips).

## Longer runs

The same record of tt at tone phase 0 was run to 4.7 ms twice, once as committed and once with the earlier rstdrv (two inverters from rst, no latch) in place of the new one, everything else equal (ordinary steps, rsta and held saved):

| rstdrv | pulses on rsta | sinc3 residual a block of 64 codes |
|---|---|---|
| latch on ph1 (committed) | 11: at 0.243 ms, then 10 from 3.28 to 4.40 ms | 0.1 to 0.5 mV, 1.5 mV in the last block |
| two inverters (commit e714659) | none | 0.1 to 0.4 mV throughout |

Five of the pulses are of the kind above, 25.5 ns after CLK rises, with held at 0.9 to 1.26 V for one point. The other six come 6.3 to 7.3 ns before CLK rises, in the first step of 2.5 to 3.5 ns after the wrap of the CLK source's repeating pattern, which follows steps of up to 200 ns through the still end of phase 2. No input of rstdrv moves there, yet held goes to 1.5 V and then 1.95 V: the latch has flipped, and the reset stays on for 26 ns, until the next phase 1 passes rst again. x1 and x2 are reset to VCM in that time (x1p and x1n from 0.924 and 0.874 V to 0.907 and 0.893 V at 4.0161 ms), which the loop cannot correct, and the record breaks. The pulses come in bursts after about 3.3 ms, as the break does in the eight records.

A static latch in its hold state with ideal supplies does not flip on its own, so this is the simulator's, and it is a hazard that the latch brought into the decks.

The committed run again with CLK drawn with a corner every 1 ns from 14 to 41 ns after each edge (2.6 times the time points) has no pulse at a phase edge in 4.7 ms, but seven flips after the wrap, from 4.19 ms on, each in the first step of 2.5 to 3.5 ns after a step of 85 to 122 ns, with the reset on for 28 to 35 ns. Its residual is 0.1 to 0.4 mV a block up to 4.2 ms and 1.5 to 1.9 mV after.

Adding corners every 1 ns from the wrap to the CLK edge as well does not remove them: that run has five flips, at 0.243 ms and from 4.41 ms on, each 3.5 ns after the wrap and after a step of 85 to 133 ns, as if the new corners were not there. This matches the corners after the wrap that ngspice drops in about one clock in four (note Lost clock period). Keeping the steps short after the wrap therefore needs another way to draw CLK, for example a pattern whose wrap falls where a long step is harmless, or a source without a wrap.

## Fix in the decks

Four more runs of the same tt record at tone phase 0 to 4.7 ms, each a copy of the committed deck with only CLK changed, ngspice run directly on the record's netlist, rsta and held saved (`build/diag`, not committed); one run at ss_cold with the last CLK:

| CLK | corner | pulses on rsta | time points |
|---|---|---|---|
| as committed (run above) | tt | 11 | 190,816 |
| wrap 400 ns before the rising edge, no added corners | tt | 1, 25.5 ns after CLK rises, in a step of 3.4 ns | 190,369 |
| wrap 400 ns before the edge, a corner every 1 ns from 3 to 31 ns after each edge | tt | none | 488,184 |
| wrap 400 ns before the edge, a corner every 2 ns from 3 to 47 ns after each edge | tt | none | 397,720 |
| the same | ss_cold | none | 422,975 |

With the wrap in the still end of phase 2, no flip follows it. The first step after the wrap is 20 ns and ends long before the edge, and in the runs with added corners at both corners every one of the 1202 rising edges has a time point on its start. The corners every 2 ns reach past the latest phase edge, the rise of ph2 42.6 ns after the CLK fall at ss_cold (phases of the ss_cold record at 0°), and hold every step there to 1.07 ns or less at both corners, against 3.4 ns for the step that flipped the latch. They cost 2.1 times the time points of the committed deck at tt, fewer than the 1 ns corners to 31 ns (2.6 times), which do not reach the phase edges at ss_cold.

The top-level bench include now draws CLK this way for every top-level deck (commit 29828ef). The circuit is unchanged. Every top-level bench and every record also saves rsta and fails a run in which the reset rises again after its release, as it fails one that loses a clock phase.

## Records on the new decks

`make spectrum` on commit 29828ef, the eight records with the new CLK and the reset check, beside a clean-clone CI run and `make crossings`, so about 2 CPU hours a record (7398 to 7673 CPU s at tt, 705,076 to 705,604 time points there). No record raised the reset after its release (at 12.25 us), and each kept one of each clock phase in all 2133 periods.

| corner | transistors, mean of 4 records | model, same tone phases, noise off | spread of 16 model groups |
|---|---|---|---|
| tt | 89.65 dB (91.10, 89.02, 88.85, 89.99 at 0, 90, 180, 270°) | 85.61 dB | 84.94 to 90.51 dB |
| ss_cold | 87.23 dB (87.52, 83.91, 94.11, 88.70) | 86.55 dB | 84.83 to 90.28 dB |

At both corners the records lie inside the model's spread, 4.04 dB (tt) and 0.67 dB (ss_cold) above the model's mean at the same phases. 28 to 56 codes a record differ from the sign of the comparator input at the clock edge, all for inputs of 7.8 mV or less, where the broken records had inputs of up to 96 mV. The model's mean at ss_cold is that of its bench rerun for this comparison (86.81 dB in the comparison of 6a2e465).
