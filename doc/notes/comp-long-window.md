# Long comparator window

We give the comparators a window of tens of ns in which the sum stays on their inputs and the SR latch listens. cclk still rises a few gates after the CLK falling edge, where the clock edge keeps the simulator on fine steps, so an ordinary decision is over within 2.5 ns of that edge. It now falls after four slow stages of 100 fF, and the late phase 1 falls one stage of 40 fF later, so the summing bottom plates hold the sum until the latches have stopped listening. The summing arrays themselves are unchanged.

## Timing

Edge times after the CLK pin crosses half of VDDD on its falling edge, from the clkgen bench deck with its capacitor loads (schematic, 0.1 ns steps). The earlier design is given for comparison.

| edge | ff_hot | tt | ss_cold | ff_hot before | tt before | ss_cold before |
|---|---|---|---|---|---|---|
| ph1e falls (integ1 top plates open) | 0.9 | 1.1 | 1.7 | 0.9 | 1.2 | 1.7 |
| cclk rises (latches listen, StrongARM evaluates one gate later) | 0.9 | 1.2 | 2.0 | 1.0 | 1.2 | 2.0 |
| cclk falls (latch gate shut) | 33.9 | 55.9 | 123.2 | 3.5 | 5.3 | 10.7 |
| StrongARM reset, after cclk falls | 4.7 | | 9.5 | two gates | two gates | two gates |
| ph1 falls (summing bottom plates open) | 38.5 | 63.0 | 137.8 | 4.8 | 7.5 | 15.7 |
| ph2e and ph2 rise (summing arrays reset, integrators integrate) | 51.3 | 80.5 | 163.5 | 17.6 | 25.0 | 41.4 |

The StrongARM reset delay was taken from a scratch deck with the comparator alone at ff_hot and ss_cold and was not run at tt. Phase 2 loses at most 122 ns of its 1.95 us, and the first integrator still gets more than 170 time constants of settling at ss_cold. The rising edges of both phases and the falling edge of phase 2 are unchanged.

## Comparator

- The StrongARM runs on a NAND of the inverted cclk and a slow copy of it (60 fF on a long-channel inverter pair). It starts one gate after cclk rises and resets 5 to 10 ns after cclk falls. The NAND can only fall once the inverted cclk is high, so the latch gate is always shut before the StrongARM resets, whatever step the simulator takes.
- The SR latch inputs are gated by shut, which is high while cclk is low. A capture flag also raises shut as soon as the SR latch holds the StrongARM decision (set with q high, or reset with q low), so a StrongARM that flips after it has decided is not heard. The flag clears while cclk is low.
- The latch therefore listens from the rise of cclk until it has followed a decision, or until cclk falls if the StrongARM has not decided by then.

The code reaches DP and DN within the window, before the late phase 1 falls, so it is final before phase 2 rises. The DAC driver decodes the code only while ph2 is high, so Cd1 sees no late code at all, and the DAC timing of the first integrator is unchanged.

## Results

The comp bench drives one comparator from the clock generator of the schematic, with a second comparator loading cclk as in the modulator, and a summing model sampled with +0.1 mV and then -0.1 mV. The window is the time for which cclk and the late phase 1 are both high, and window_margin_ns is that window minus the time from the rise of cclk until q moves, the smaller of the two signs. A comparator that never decides leaves no margin, and a wrong sign gives a negative margin. Runs are `signoff sim signoff/cadtrilevel.toml comp --corner C` on the schematic.

| corner | window_ns | decide_small_ns | window_margin_ns | t_decide_ns (1 mV) | cpu_s |
|---|---|---|---|---|---|
| ff_hot | 33.14 | 1.07 | 32.07 | 1.03 | 107 |
| tt | 54.86 | 1.26 | 53.60 | 1.22 | 112 |
| ss_cold | 121.55 | 2.39 | 119.16 | 1.96 | 106 |

The clock generator part of the bench runs at 1 MHz to save CPU time, because the window depends only on the CLK falling edge and the delays of the clock generator. The bench now takes about 100 CPU s a corner against 6 s before, almost all of it in the 0.05 ns steps through the clock generator.

Top-level runs, by `signoff sim signoff/cadtrilevel.toml dc --corner C --at dc_fs=X` and `signoff sim signoff/cadtrilevel.toml sine --corner tt`, with integ1 extracted and the rest schematic. The last column counts the clocks after READY in which DP and DN were both high at any time of the record.

| run | figure | clocks with DP and DN both high | cpu_s |
|---|---|---|---|
| dc, ss_cold, -0.5 FS | not measured, DP and DN both high in 4 of 290 samples | 12 | 701 |
| dc, tt, -0.5 FS | error 0.0061% FS | 0 | 506 |
| dc, tt, +0.5 FS | error 0.0061% FS | 0 | 607 |
| dc, ff_hot, -0.5 FS | error 0.0121% FS | 0 | 528 |
| dc, ff_hot, +0.5 FS | error 0.0061% FS | 0 | 617 |
| sine, tt | amplitude error 0.0492% FS | 0 | 589 |

The sine bench prints no SNDR. Its amplitude error was -0.0014% FS before this change. The dc runs at ss_cold with +0.5 FS and the sine runs at ss_cold and ff_hot were not made. No run of the earlier design was made on the same machine for a CPU comparison. The last clean-clone CI run recorded 12 to 14 CPU minutes for each top-level transient of the earlier design, against 8.4 to 11.7 minutes here, but on a machine loaded differently.

## Failed attempts

- Summing arrays reset on a delayed phase 2, with cclk opening after the late phase 1. The comparator decided on a floating sum, and the opposite charge of the NMOS (REFN) and PMOS (REFP) threshold switches put -39 mV on its input at tt (about 0.15 FS of threshold shift).
- Summing bottom plates held on an extended phase 1, with a window that opened some 16 ns after the CLK edge and closed 150 ns after it. A bench with the real clock generator gave windows of 80.9, 104.7 and 149.7 ns and a 0.1 mV decision in 0.98, 1.18 and 2.25 ns at ff_hot, tt and ss_cold, but the dc bench at ss_cold with -0.5 FS set DP and DN together in 15 of 289 clocks. The top-level benches stepped over both window edges in single steps of 6 to 12 ns, the StrongARM sat at a mid-rail point or flipped from step to step, and the two-gate order between the latch gating and the StrongARM reset was lost.
- The present timing with the latch gate open for the whole window. The comp and clkgen benches passed, but the dc bench at ss_cold with -0.5 FS set DP and DN together in 4 of 290 clocks and the one at tt with -0.5 FS in 1 of 290. Probing the ss_cold run showed a StrongARM that had decided cleanly at 3.4 ns jump to the other state in one 18 ns step at 120 ns, while its clock and inputs were still, in the step in which the last window delay stage ramped through its threshold. The open latch followed it. The capture flag was added against this, and the tt run then passed.
- The last window delay stage as a Schmitt trigger, to turn its slow ramp into a fast edge. The dc bench then set DP and DN together in 14 of 290 clocks at ss_cold and in 1 of 290 at ff_hot, all between 100 and 141 ns after the CLK edge at ss_cold (33 ns at ff_hot), at the window close. Probing showed both SR latches, with their gates shut and their inputs still, jump from q low to q high together in one 16 ns step just before the Schmitt trigger switched. The Schmitt trigger was removed.

## Open problem

With the capture flag and the plain delay chain, the dc bench at ss_cold with -0.5 FS still sets DP and DN together in 4 of 290 samples, so dc_mean is not measured there. Seven of the eight overlaps begin 106 to 140 ns after the CLK edge, at the window close, in steps of 9 to 21 ns, and one begins 4.3 ns after it, in fine steps. In the two failures that we probed, a comparator latch was flipped in a step of 15 to 18 ns near the end of the window while its own inputs were still, and some node of the clock path ramped through a gate threshold in the same step. That pointed at the simulator's iterations rather than the circuit. A diagnostic copy of the same deck with Gear integration (not a bench change) does not support that reading. It set DP and DN together in 11 of 289 samples, nearly all of them DP rising 115 to 118 ns after the CLK edge in steps of about 5 ns, at the close of the window. A race in the comparator at the fall of cclk is therefore not excluded and is the first thing to probe next, with the capture flag, the latch gate (shut) and the StrongARM outputs saved around that edge at ss_cold.

Three more runs were made after this. A clean clock at the latch gate was tried by clearing the capture flag on the StrongARM clock instead of cclk, because the flag cleared on cclk rises while cclk is still falling, which is a hazard on shut. The dc bench at ss_cold with -0.5 FS then set DP and DN together in 9 of 290 clocks, so that change was dropped. In the failing clock of the kept design (about 107 ns after the CLK edge, at 61.15 us) DP and DN rose in the same time step, both comparators at once. The same deck cut to 66 us and saving only DP and DN ran that clock clean, so the failure depends on the step history and not on the circuit state alone. With the charge tolerance of the transient set to 1e-16 C, so that a flipping latch node of a few fF can no longer pass the truncation test unseen, the cut deck took twice as many time points (5266 against 2712) and ran the 61.15 us clock clean, but at 22.1 us, about 133 ns after the CLK edge, it took DN to 0.85 V while DP was high, in a clock that the cut deck without it ran clean. A tighter charge tolerance therefore moves the overlaps and does not remove them. The cause is therefore still open.

In a mismatch sweep of the design before the long window (short window, resized StrongARM), the dc bench at tt with -0.5 FS set DP and DN together in samples 3, 4 and 6 of 8 (1 or 2 of 290 clocks each), so the short window does not pass either.

The old short window kept every comparator clock event within a few ns of the CLK edge, where the clock source forces fine steps. A window of tens of ns needs an edge tens of ns after the CLK edge, and none of the forms tried so far passes the dc bench at ss_cold.

A mismatch bench for the comparator offset found the decisions of a small input depend on the step size: with a 0.1 ns limit the sign was inverted from -5 to +5 mV, and with 0.05 ns, 0.01 ns or 1 ns it was monotonic with a trip point within 5 uV of zero (schematic, tt).

## Status

The long window above was merged once and taken out again, and the design stands with the short window. The clean-clone CI run of the merged design (commit 45f0760, extracted integ1) set DP and DN together in the sine bench at ss_cold (4 of 322 clocks) and ff_hot (1 of 322), and in the dc bench at ss_cold at both signs (7 and 6 of 290) and at tt with -0.5 FS (1 of 290). The wake rows also missed at tt and ff_hot (settled 3.9 us after READY with ENABLE at phase 0.48), where the same layout with the short window had met them at tt with 7.8 us to spare in a single `signoff sim` run. That cause was not found before the change was taken out. The clean-clone run of the short-window design that followed (commit e6af246) missed the wake rows at tt too, and set DP and DN together at ss_cold in the dc bench at both signs and in the sine bench, so neither fault comes from the long window alone.

## On the charge-held code latch

After the code latch was made charge-held with a capture flag (note Code latch flips), the long-window clock generator above was tried on it again, outside the product, with the comparator unchanged. Runs are `signoff sim signoff/cadtrilevel.toml dc|sine|wake|comp --corner C` on a copy of commit 42d0960 with this clock generator, integ1 extracted and the rest schematic.

| run | figure |
|---|---|
| dc, tt, ±0.5 FS | error 0.0061 and 0.0182% FS |
| dc, ff_hot, ±0.5 FS | error 0.0061 and 0.0182% FS |
| dc, ss_cold, +0.5 FS | not measured, DP and DN both high in 2 of 290 samples |
| dc, ss_cold, -0.5 FS | not measured, DP and DN both high in 2 of 290 samples |
| sine, tt, ss_cold, ff_hot | amplitude error 0.0034, 0.0105 and -0.0122% FS |
| wake, every corner, ENABLE at 0.48 and 0.52 | met, READY 7.8 to 11.7 us after settling |
| comp | t_decide_ns 1.61, 2.99 and 1.36 at tt, ss_cold and ff_hot |

With the comparator nodes saved, the two ss_cold runs held five codes that differed from the sign of an input of 215 to 303 mV. In each, the StrongARM decided right at 3.0 to 3.3 ns, and keep moved 128 to 135 ns after the CLK edge, at the close of the window. In the one clock that was printed, keep went from 0 to 1.31 V in a single step of 22 ns that crossed the fall of cclk. The latch is safe only for steps shorter than about 10 ns, which is its keeper current against 50 fF, and the window close of this clock generator lies where the steps are 10 to 20 ns long. A long window therefore needs a keeper several times slower (less current or more capacitance, against a slower write), or a window close that the simulator crosses in short steps. It was not merged.
