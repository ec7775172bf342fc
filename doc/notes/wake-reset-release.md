# Wake: the common-mode step at the reset release

A review run of the wake deck at commit 77e3787, after the routed sequencer replaced the synthesised one, found the output common modes jumping at the reset release by up to 8 mV at the CI corners (x2 +8 mV at ff_hot, x1 −7 mV at tt, ENABLE at phase 0.48) and x2 by −14 mV at the crossing ff_hot_lowv, where the integrators then settled 3.9 us after READY. The work here finds the cause, makes the release independent of the sequencer's gate delays, and brings the step within half the 10 mV band that defines settled, at every corner and crossing.

## Release edge

The sequencer drops RST at a CLK rising edge, 2.7 to 9 ns before ph2 falls (ff_hot to ss_cold, wake bench with short steps), and rstdrv passed it on through two inverters. The reset switches therefore opened at the end of phase 2, by a margin that is the difference between the sequencer's clock-to-output delay and the clock generator's, and routing the sequencer moved it.

rstdrv now takes ph1. A latch passes RST only while a delayed copy of ph1 is high, and the switches see RST or the latch, so the reset still asserts at once, with or without a clock, and the release comes 3.5 to 5.9 ns after ph1 rises (ff_hot to ss_cold). Phase 1 holds both integrators, so the reset switches open on a held charge, and every other phase edge is at least a non-overlap gap away.

## Steps that move with the time step

The wake deck run twice on one netlist, with nothing changed but the list of saved vectors, gave an x1 step of −7.38 mV and −12.80 mV at tt (x2 −2.46 and −8.83 mV). The two runs part at the first phase 2 after the release, where ngspice took different steps across the phase edges; the floating CMFB nodes keep the charge error, and it fades with the refresh over about 10 us. Late x2 steps of −8.9 mV (ff_hot, phase 0.52, 39.5 us) and −10.8 mV (ff_hot with the earlier rstdrv, 47.4 us) in single ordinary runs are of the same kind: neither is there with short steps.

`python3 scripts/wake_step.py --short-steps RUN OUT` reruns a wake run with a breakpoint every 0.1 ns from 1 ns before to 40 ns after every CLK edge. At tt a breakpoint every 0.05 ns gives the same steps within 0.05 mV (x1 −7.05 against −7.06 mV), so the figures with short steps are taken as the circuit's. They cost about 9 times the CPU of an ordinary run (824 to 933 CPU s each on a loaded machine). The wake bench in CI keeps its ordinary steps; its settle margin is the same with either.

## Cause of the x1 step

During reset the outputs of ota1 are held at VCM and its CMFB node at cmcref, the replica's level. In the clocked loop the CMFB settles where the OTA balances, which was 6.0, 7.7 and 4.5 mV below cmcref at tt, ss_cold and ff_hot with the 23.2 um replica tail (DC point in the note on the ota1 CMFB release; 833.6 against 839.6 mV at tt in these runs). The output common mode stepped down by that much at the release, plus about 1.4 mV of switch charge, and the refresh then lifted it by 3.5 to 4.5 mV over about 10 us.

The replica had been set that far above the balance point when the refresh lifted the clocked common mode by 6 to 10 mV, with the 0.5 pF units. With the 1.5 pF units the lift is smaller and the replica overshot. A narrower replica tail lowers cmcref. The step moves up by a different amount at each corner for each 0.1 um that the tail is made narrower (about 1.6 mV at ss_cold, 2.0 at tt and 2.4 at ff_hot), so the width that centres the worst corners, ss_cold and ff_hot, was interpolated from runs at 23.2 and 22.8 um.

## Attempts

Attempts 2 to 4 changed the tail in the extracted netlist, in copies of the run folders under build/; the landed width was then drawn by scripts/integ1_layout.py.

| attempt | steps | x1 step tt / ss_cold / ff_hot (mV) | result |
|---|---|---|---|
| 1. release 3.5 to 5.9 ns after ph1 rises (rstdrv above) | short | −7.06 / −9.37 / −3.90 | x1 unchanged (ordinary runs before the change: −6.65 at tt, −4.08 at ff_hot) |
| 2. replica tail 22.6 um in place of 23.2 um | ordinary | +2.61 / −1.14 / +9.10 | ff_hot outside |
| 3. replica tail 22.8 um | short | +1.04 / −2.81 / +5.55 | ff_hot outside |
| 4. replica tail 22.87 um, landed | short | +0.74 / −4.00 / +3.88 | met at every corner and crossing (table below) |

## Results

Short steps, ENABLE at phase 0.48 (ff_hot at 0.52 with the 23.2 um tail), both with the rstdrv above and the extracted integ1 of commit e714659 (1.5 pF units) with the tail set in the netlist. The step is the largest change of a common mode from one clock to the next, read 20 ns before CLK rises, as the wake bench reads settling; it is the step at the release everywhere except tt with the 22.87 um tail, where it comes one clock later. The distance is the largest from the final value, the mean of the last three samples.

| corner | tail (um) | x1 / x2 / vg1 step (mV) | distance from final x1 / x2 / vg1 (mV) | settle margin (us) |
|---|---|---|---|---|
| tt | 23.2 | −7.06 / −1.82 / −3.53 | 3.65 / 1.78 / 3.82 | 7.834 |
| ss_cold | 23.2 | −9.37 / −4.43 / −4.66 | 5.42 / 4.21 / 4.98 | 7.835 |
| ff_hot | 23.2 | −3.90 / +1.90 / −1.97 | 4.08 / 4.02 / 2.42 | 11.740 |
| ff_hot_lowv | 23.2 | −6.08 / −2.66 / −3.03 | 3.36 / 1.67 / 3.30 | |
| ss_cold_rclow | 23.2 | −10.14 / −4.90 / −5.06 | 5.70 / 5.76 / 5.47 | |
| ff_hot_rchigh | 23.2 | −3.86 / +1.15 / −1.95 | 3.30 / 2.80 / 2.24 | |
| tt | 22.87 | +0.74 / −1.79 / +0.54 | 2.22 / 1.78 / 0.47 | 7.835 |
| ss_cold | 22.87 | −4.00 / −4.66 / −2.00 | 3.36 / 4.39 / 2.27 | 7.835 |
| ff_hot | 22.87 | +3.88 / +1.90 / +1.86 | 6.58 / 4.14 / 1.56 | 7.834 |
| ff_hot_lowv | 22.87 | +1.16 / −2.63 / +0.54 | 3.29 / 1.66 / 0.45 | 7.835 |
| ss_cold_rclow | 22.87 | −4.07 / −4.86 / −2.07 | 4.17 / 5.77 / 2.41 | 7.835 |
| ff_hot_rchigh | 22.87 | +3.07 / +1.17 / +1.48 | 5.27 / 2.88 / 1.23 | 7.834 |

With the 22.87 um tail every common mode steps by at most 4.86 mV (x2 at ss_cold_rclow, which the tail does not move), within half the band at every corner and crossing. The margin there is thin: 0.14 mV on x2 at ss_cold_rclow and 0.93 mV on x1 at ss_cold_rclow, and at ff_hot x1 settles 6.6 mV above its level at the release as the refresh lifts it. x2's step comes from ota2 and the summing arrays and was not worked on here.

## Runs at the landed commit

`make crossings` on commit 6a2e465, with the wake bench's ordinary steps as in CI, gives a settle margin of 7.834 to 7.835 us at ENABLE phase 0.48 and 11.74 us at 0.52 at ff_hot_lowv, ss_cold_rclow and ff_hot_rchigh (Crossings record), where the review run had the integrators settling 3.9 us after READY at ff_hot_lowv. The wake bench of the clean-clone CI run of commit 0c533bb gives the same margins at tt, ss_cold and ff_hot, 7.834 to 7.835 us at 0.48 and 11.74 us at 0.52.

## Commands

    signoff sim signoff/cadtrilevel.toml wake --corner C --at enable_phase=0.48,0.52 --out build/wk/C
    signoff sim scripts/crossings.toml wake --corner C --at enable_phase=0.48,0.52 --out build/wk/C
    python3 scripts/wake_step.py build/wk/C/spec/wake/*
    python3 scripts/wake_step.py --short-steps build/wk/C/spec/wake/C_enable_phase_0.48 build/short_C
    signoff sim scripts/crossings.toml wake_short --corner C --at enable_phase=0.48,0.52 --out build/wks/C

## Crossings on the decks with short steps through the phase edges

`make crossings` on commit 29828ef, where the top-level decks hold a corner every 2 ns through the phase edges, misses the wake rows with the bench's ordinary steps at ff_hot_lowv (ENABLE phase 0.48, settled 7.79 us after READY) and ff_hot_rchigh (both phases, 3.89 us after READY): x2's common mode drifts by 13 to 18 mV over the clocks after the release and comes back with a time constant of about 6 us. The six crossing runs again with `scripts/wake_step.py --short-steps` settle 7.834 to 7.835 us before READY at phase 0.48 and 11.74 us at 0.52, with steps of at most 4.07 mV (x1) and 4.87 mV (x2), so the drift is the charge error of the ordinary steps described above, now larger at ff_hot with the new corners. The wake bench at ff_hot on the same commit, with ordinary steps, settles 7.834 us before READY. `make crossings` does not yet rerun its wake runs with short steps, so its record shows the misses (pending row crossing_wake_steps, Crossings record).

## Crossings judged with short steps

`make crossings` now runs the wake rows on wake_short, the wake deck with a corner every 0.1 ns from 1 ns before to 40 ns after each CLK edge. The corners come from one clock period of a repeating PWL source, benches/short_steps.inc, written by `python3 scripts/wake_step.py --write-breakpoints`, whose wrap lies 400 ns before the rising edge as CLK's does; `--short-steps` uses the same source. At ff_hot_rchigh, ENABLE phase 0.48, it gave the steps of a source with every corner of the 60 us written out within 0.05 mV (x1 +3.07, x2 +1.17, vg1 +1.48 mV with both; largest distance from final 5.33 against 5.28 mV), and 280 CPU s against 36 for the ordinary deck.

On commit bcc05e5 the crossings settle 7.834 to 7.835 us before READY at phase 0.48 and 11.740 to 11.742 us at 0.52, at ff_hot_lowv, ss_cold_rclow and ff_hot_rchigh, with steps of at most 4.08 mV (x1) and 4.87 mV (x2), both at ss_cold_rclow (Crossings record). The CI wake bench keeps the ordinary steps at its three corners, where it meets the rows with the same margins.

