Design review
=============

The plan was reviewed before design work started, by reading the requirements and the plan and
working concrete cases through it. Every finding below was shown with a failing case and the plan
was changed. A second reading of the plan added the last row. Where the covering test is not built
yet, the case stands in ``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - DAC sign. With code +1 driving the positive Cd1 plate from VCM to REFN, a +0.5 FS input
       makes x1 integrate u + v. The loop locks at +1 from the second clock and the windowed mean
       is 50% FS off.
     - blocks every row
     - Code +1 drives the positive-side plate to REFP and the negative side to REFN.
     - ``integ1_step`` bench: code 0, +1 and -1 at u = +0.25 FS must step x1 by k1 (u - v),
       row ``dac_step``. The dc bench writes x1 beside the bitstream.
   * - 2
     - Mid-rail switches. At ss_cold and 1.62 V a standard-threshold transmission gate is off from
       about 0.77 to 0.97 V (25 to 250 kohm), so Cd1 recovers only part of the way to VCM and the
       DAC charge depends on the last code.
     - blocks dc, function and wake at ss_cold
     - PMOS lvt input pair with virtual grounds near 0.45 V reached by NMOS switches. Every switch
       on a mid-rail node is an lvt transmission gate.
     - ``switch`` bench at ss_cold, row ``switch_ron`` (5 kohm at most). A standard-threshold
       gate of the same size read 247 kohm at 0.9 V in a one-off sweep at ss_cold (schematic),
       which is not kept as a bench.
   * - 3
     - Offset and noise doubled. Cs1 and Cd1 both move their top plates onto the virtual ground,
       so an OTA offset v is integrated as 2v referred to the input. Small input and load devices
       give 8 mV (3 sigma) against the 6 mV limit.
     - blocks the offset row as sized
     - Budgets carry the factor 2. Input devices and folding sources and sinks are sized near
       400 um2 at a gm/Id near 5.
     - ``offset`` bench, 30 samples. A copy of integ1 with 1 mV in series with one OTA input
       reads 2.01 mV in the same bench at tt (tests/test_offset_doubling.py, schematic).
   * - 4
     - Sine fit. A least-squares fit of the raw bitstream over two periods has a spread of 0.1% FS
       and up to 0.4% FS on the ideal loop, which leaves 0.1% for the circuit.
     - costs margin
     - sinc3 of 16 taps before the fit, its gain at 1 kHz divided out, over one period.
     - Unit test of the fit on an ideal-loop bitstream at 12 phases, 0.05% FS tolerance.
   * - 5
     - Drawn block not judged. Kind models has no DRC, LVS or extraction check, and a drawn integ1
       with its OTA as a child cell would leave the ota1 bench on the schematic.
     - blocks ota1_gain as extracted
     - integ1 is one drawn leaf with its virtual grounds as ports and gets a configuration of kind
       analog with its own row.
     - A signoff run listing DRC, LVS and extraction items for integ1 (pending until the layout).
   * - 6
     - Agreement at one sign. A model that misses a 1 mV offset and has a -0.22% gain error agrees
       at +0.5 FS and misses by 0.22% at -0.5 FS.
     - minor
     - The agreement row is judged at both +0.5 and -0.5 FS.
     - dc bench at both inputs (agreement pending until the model exists).
   * - 7
     - IBIAS in power-down. With only the diode gate pulled down, 1.98 V across the bench source's
       10 Mohm is 198 nA. With the diode left on the pin, the mirrors copy it eightfold.
     - blocks pd_current
     - A series switch disconnects the pin in power-down. The pd bench returns the source and its
       10 Mohm to VDDA, so any pin current counts.
     - ``pd`` bench at ff_hot, which also prints the pin current.
   * - 8
     - Short ENABLE low. A low pulse between two sampling edges is never seen by the sequencer,
       so the bias drops for 3.5 us while READY stays high, and with CLK stopped READY is unknown.
     - blocks wake and seq_reset
     - ENABLE low clears the synchroniser, counter, READY and the clock enable asynchronously.
       The first flop's D is tied high and every output comes from a flop.
     - Icarus testbench with low pulses of 0.1, 1 and 3.5 us at eight clock phases and with CLK
       stopped, rows ``seq_bench`` and ``seq_reset``. A transistor run of the synthesised netlist
       with a 1 us pulse restarted the sequence at each corner, before the clock buffer was
       added.
   * - 9
     - CI time. The per-bench bounds summed to 183 CPU minutes, and faults on the model and dc
       rows add about 95 more.
     - costs margin
     - Tighter bench lengths, one sine period, faults aimed at short benches. Every bench prints
       its CPU time.
     - CI records the time of the whole signoff run.
   * - 10
     - Latches at wake. Both SR latches can wake set, and a plain decoder then ties REFP to REFN
       through two switches for a whole phase.
     - minor
     - The latches are cleared while the integrators are in reset. DP acts only while DN is low
       and DN only while DP is low.
     - ``wake`` bench starts with both latches set: rows ``wake_latches`` (DP and DN never high
       together) and ``wake_refp`` (no REFP current before ENABLE).
   * - 11
     - READY before the integrators settle. Shorting Ci1 in reset leaves the virtual grounds near
       0.9 V at release, and each clock only halves the error. With ENABLE just before the first
       synchroniser edge, READY rises at 13.7 us with the inputs still 0.2 V high, and the wake
       row still passes because it takes the later of the two times.
     - blocks wake in spirit
     - In reset the virtual grounds are held at REFN and the outputs at VCM, so Ci1 keeps its
       working charge.
     - ``wake`` bench prints ``settle_margin_us`` (READY minus settled) with ENABLE just before
       and just after the first synchroniser edge, row ``wake_settled`` (0 at least).
   * - 12
     - Quantizer window. The summing arrays are reset at the start of phase 2, so each comparator
       must decide and its latch flip within 2.2 ns at ff_hot, 3.5 ns at tt and 7.9 ns at ss_cold.
       At ss_cold with -0.5 FS the latch kept a stale code and DP and DN were both high in 2 of
       289 clocks. A delta-sigma loop puts the comparator input near its threshold every few
       clocks, so a late decision is routine.
     - blocks dc_mean at ss_cold
     - Not fixed. Four forms of a longer window failed. The last one (cclk closing after four
       slow delay stages, 33 to 122 ns, the late phase 1 held past it, a capture flag shutting
       the latch gate) met the window row on the comp bench with 32 to 119 ns of margin, but in
       the clean-clone run of commit 45f0760 the top-level benches set DP and DN together at
       tt, ss_cold and ff_hot and the wake rows missed, so it was taken out.
       The stale codes and the DP and DN overlaps were code latch flips at simulator steps
       across the window close (finding 26), which the charge-held code latch removes; the
       window itself is still the short one. The long window retried on that latch set DP and
       DN together at ss_cold, where its close falls in steps of about 20 ns.
     - dc bench at ss_cold -0.5 FS, measured and met in the clean-clone run of commit ea30d28
       (0.0000% FS); a comp bench row for the window minus the decision time at 0.1 mV, pending
       with the window (long comparator window note).
   * - 13
     - The comp_decision row allows 5 ns while the window at ff_hot is 2.2 ns, so it can pass on
       a comparator that loses its decision.
     - costs margin
     - comp_decision stays as it is. The window row of the previous finding replaces the gap.
     - Pending with that row.
   * - 14
     - Wake-up margin. At ff_hot READY came 3.9 us before the integrators settled, because ota2's
       output common mode stepped by 23 mV at reset release. At ss_cold they settled only
       0.02 us before READY.
     - blocks wake at ff_hot
     - ota2's CMFB is preset and refreshed from a replica of its half-circuit instead of vbn, so
       the reset state is the working state. The sequence is unchanged.
     - ``wake`` bench at every corner and both ENABLE phases, rows ``wake`` and ``wake_settled``.
       On the schematic the integrators settled 7.8 to 11.7 us before READY. With integ1 drawn
       the rows missed again until ota1 got the same reference (finding 19).
   * - 15
     - DC error at ss_cold. The first cut read -0.30% FS at +0.5 FS with no cause written down.
     - costs margin
     - The error was split by runs. The first integrator's charge balance contributes 0.003% FS.
       The figure is the x1 state at the ends of one 256-clock window with the input on a
       quantizer threshold, and it moves between -0.30 and +0.01% FS with the simulator's step
       choices. The model must therefore be compared in the mean over records.
     - ``dc_split`` deck and doc/notes/dc-error-split.md.
   * - 16
     - CI time. The whole signoff run took 100 CPU minutes with no layout and no model, 87 of
       them in the nine top-level transients.
     - blocks the CI budget with the extracted integ1
     - Half of the time points of a clock were forced by the 0.1 ns pieces of the CLK edges.
       Four pieces of 0.5 ns and steps of up to 200 ns in the long decks halve the CPU time.
       A single straight ramp was faster but lost comparator decisions.
     - Full-length dc, sine and wake runs before and after (doc/notes/bench-cpu-time.md). CI
       prints each bench's CPU time and their total.
   * - 17
     - The tgate comment claimed that Cs1, Cd1 and Ci1 settle in 10 ns at 2.95 kohm, which is
       1.7 time constants of 2 pF.
     - minor
     - The comment gives the time constant (5.9 ns, about 320 of them in a phase).
     - The switch bench at ss_cold keeps the on-resistance row.
   * - 18
     - ota1 bench on the drawn integ1. With the loop closed inside integ1, 1 Tohm DC resistors
       let the switches' junction leakage at 85 C pull the virtual grounds to 0.1 V, and the
       gain read 23 dB at ff_hot.
     - blocks ota1_gain as extracted
     - The loop gain is taken by two current injections through the virtual-ground and output
       ports, and the DC point is set through 1 Gohm, which reads the gain about 0.6 dB low.
     - ``ota1`` bench. On the bare OTA the method matched the voltage and current injection
       result within 0.01 dB and 0.01 deg.
   * - 19
     - Wake-up with the drawn integ1. ota1's CMFB was still preset and refreshed from vbn, so its
       output common mode sat 36 mV from its final value during reset and the first virtual
       grounds stepped by 17.6 mV at release. integ1 settled one clock after READY at every
       corner (21.4 us).
     - blocks wake and wake_settled
     - ota1 takes cmc from a replica of one drawn finger of each half-circuit device, trimmed so
       the clocked outputs sit within 6 mV of vcm. A quarter-width replica could not track over
       the corners. The replica adds 5.5 uA.
     - ``wake`` bench on the extracted integ1 at every corner and both ENABLE phases. READY
       came 7.8 to 11.7 us after both integrators settled in single ``signoff sim`` runs, but
       the clean-clone run of commit e6af246 missed at tt and at ss_cold with ENABLE at 0.48.
       The StrongARM resize of finding 21 caused it: with the earlier comparator the same bench
       met both rows at every corner and both phases (7.8 to 11.7 us).
   * - 20
     - Schematic against layout. ota1's sinks and control devices were written as single wide
       devices and drawn as 7.75 um and 1.6 um fingers, whose narrow-width shift differs. The
       replica trimmed on the layout read cmc 22 to 33 mV from cmcref on the schematic.
     - costs margin
     - ota1 is written as its drawn fingers (every device but the input pair).
     - Operating point of the ota1 bench on the schematic cells against the extracted netlist,
       within 0.1 mV. LVS matches.
   * - 21
     - Comparator offset. The StrongARM pair of 4/0.6 and the cross-coupled devices of 2/0.15
       give sigma 5.7 mV over 30 samples, so |mean| + 3 sigma is 19.0 mV against the 15 mV
       budget of the comparator.
     - costs margin
     - Not fixed. A pair of 8/0.9 with cross-coupled devices of 4/0.15 gave 10.8 mV
       (schematic), but it moved the wake rows out at tt and ss_cold, so it was taken
       out. The input pair gives most of the offset. The wake bench split by signal puts the
       cause in x2: its common mode rose by 24 mV over the first clocks and settled 21.5 us
       after ENABLE at tt (phase 0.48), against 2 us with the 4/0.6 pair, both with the
       charge-held code latch before its capture flag (comparator offset note).
     - ``comp_offset`` bench over 30 fixed-seed samples at tt, rows ``comp_offset`` and
       ``comp_offset_monotonic``, and ``make comp-offset`` for the record.
   * - 22
     - Comparator decisions and the time step. With steps of 0.08 ns or more the bisection of a
       small input gave a non-monotonic transfer, inverted between about -5 and +5 mV.
     - hides faults
     - The offset bench limits the step to 0.02 ns and checks each sample for a monotonic
       transfer. The top-level decks are not held to that step, so decisions on inputs of a few
       mV can carry this error there, which the loop sees as quantizer noise.
     - ``comp_offset`` bench, step table in the comparator offset note.
   * - 23
     - The crossing and mismatch sweeps judged a run by the exit code of ``signoff sim``, which
       is non-zero when a row misses, so runs that had measured were written as failed.
     - hides faults
     - Each run is judged by its folder and the figures in its logs. signoff's row verdicts are
       listed apart.
     - ``tests/test_sweep.py`` with run folders in ``tests/cases/sweep``.
   * - 24
     - CMFB coupling in the drawn integ1. The cmc track ran beside outp and the DAC plate bdn, so
       it coupled 26.1 fF to outp, 9.1 fF to outn and 10.1 fF to bdn. The CMFB then sensed the
       outputs with unequal weight and every DAC step kicked cmc.
     - costs margin
     - cmc runs between outp and outn, with a vss shield outside each. cmc reads 26.0 and
       25.5 fF to the outputs and 0.3 fF to bdn.
     - Extraction of ``signoff run signoff/integ1.toml``, and the ``wake`` and ``ota1`` benches
       on the extracted netlist (doc/notes/integ1-layout-cmc.md).
   * - 25
     - The long window of finding 12 was a change of the clock phases. One reviewer read only the specification
       and the new timing. Phase 2 now starts 34, 56 and 122 ns later at ff_hot, tt and
       ss_cold, so the integrators lose up to 6% of their settling time, and the slowest delay
       corner may lie between the sign-off corners. The model must take the phase 2 width of
       each corner. The minimum CLK low time grows to about 164 ns plus settling.
     - costs margin
     - The start of phase 1 was unchanged by construction, because the late phase 1 rises with
       the early one and only its fall is delayed. The change was taken out (finding 12), and
       a later window must answer these points again.
     - ``integ1_step``, ``dc`` and ``sine`` benches at every corner, ``clkgen`` bench (window
       and gap), the crossings, and the model's phase 2 width.
   * - 26
     - Code latch flips. In the dc runs at tt with +0.5 FS and at ss_cold with -0.5 FS, 3 and 6
       codes were wrong for inputs of 10 to 287 mV: the StrongARM decided right and the NOR code
       latch flipped at the window close, in one simulator step of 0.5 to 3 ns. Only two showed
       as DP and DN together; the rest went into the windowed mean unseen. No tolerance or
       integration method cured it, and with cclk held through phase 2 a held StrongARM flipped
       at the rise of phase 2 instead.
     - blocks dc_mean, function and function_typ; hides faults
     - The code latch holds its state as charge (50 fF, keeper of 2 to 4 uA), so no step shorter
       than 10 ns moves it across its threshold, and a capture flag shuts its writers once it
       agrees with the StrongARM, so a StrongARM flipped later in the window is not heard.
     - The six dc runs at the three corners with the comparator nodes saved, every code checked
       against the sign of its input, and the three sine runs (note Code latch flips); ``dc`` and
       ``sine`` rows, met at every corner in the clean-clone run of commit ea30d28, and the 16
       samples of ``make mismatch``, all measured.
   * - 27
     - OTA gain over the swing. The ota1 and ota2 benches read the gain with the outputs at VCM
       only, while x1p reaches 1.099 V at +0.5 FS at ss_cold. With the outputs pushed 0.25 V per
       side, ota1 reads 71.9, 72.8 and 69.5 dB at ss_cold, tt and ff_hot against 73.4, 74.1 and
       71.3 dB at VCM, and 67.7 dB at ff_hot with 0.3 V.
     - costs margin
     - The ota1 and ota2 benches print the smallest gain over VCM and VCM ± 0.25 V per side, and
       the model takes each OTA's gain at nine output voltages. The dc and sine decks print the
       highest and lowest of x1p, x1n, x2p and x2n after READY.
     - Project row ``ota1_gain_swing`` (66 dB, extracted), ``gain_swing_db`` of the ota2 bench,
       the model's parameter file at every corner (note OTA gain over the output swing).
   * - 28
     - Comparator as the loop drives it. The comp bench clocked the comparator with an ideal
       50 ns pulse, while the loop gives it cclk of 2.2 to 7.9 ns, and the offset bench always
       started from a cleared code, so hysteresis from the capture flag's agreeing branch was
       never measured.
     - hides faults
     - The comp bench is clocked by the clock generator, finds the trip point after a stored +1
       and after a stored 0, and prints the window minus the decision time for 0.1 mV. The model
       takes the offsets of two fixed seeds and the hysteresis from the same method.
     - ``comp`` bench (hysteresis 0.0039 mV, one bisection step, at every corner), project row
       ``comp_window`` (pending at 1.30 ns at ff_hot until a longer window is built), note
       Comparator bench on the clock generator.
   * - 29
     - Comparator kickback against the CMFB sample. The comparators evaluate while the late phase
       1 still ties the summing arrays to x1 and x2 and so to the OTAs' CMFB capacitors. With the
       8/0.9 pair the x2 common mode rose by 24 mV and the wake rows missed.
     - costs margin
     - None yet. One wake run at tt with each pair size shows the path: x2's common mode moves by
       8 mV on average inside the comparator window with the 8/0.9 pair, and ota2's cmc by 3.4 mV,
       against 0.8 and -0.1 mV with the 4/0.6 pair. The StrongARM stays at 4/0.6.
     - Two wake runs at tt, ENABLE at phase 0.48, integ1 extracted (comparator offset note,
       section Kickback against the CMFB sample).
   * - 30
     - DC figure and spread. The dc bench took one window start, so a figure that moves by
       0.3% FS with the step choices showed as a single number, and the model had nothing to be
       compared with at the same starts.
     - hides faults
     - The dc bench is a command bench: it runs the transistor deck, the block runs and the model
       at the same corner and input, and prints the worst, mean and spread of the windowed error
       over every window start after 32 settling clocks, for both. The agreement compares the two
       means at the same starts.
     - ``dc_mean`` (worst start) and ``model_agreement`` at both signs and every corner, and at
       ss_cold with passives low outside CI (Crossings record).
   * - 31
     - Noise budget. The .noise estimates of the first integrator put ota1's thermal noise at
       twice its share at ff_hot (1.01e-10 against 0.5e-10 V² in band) and its flicker 40% over,
       so thermal noise uses the whole of its total at ff_hot.
     - costs margin
     - None. kT/C comes in below its estimate, and the model still meets the SNDR row at every
       corner with 1.9 dB to spare at ff_hot. A wider pair and larger sampling capacitors are the
       remedies if margin is needed.
     - ``model`` bench at every corner (note First-integrator noise against its budget).
   * - 32
     - kT/C under its floor. The first integrator's .noise reads 0.66 to 0.79 of kT/C for the
       sampling phase and 0.26 to 0.30 for the switches of the integrating phase, while the charge
       left on Cs1 and Cd1 carries at least kT/C whatever the switch. The kit's MOS noise model
       under-reads a switch in triode (a transmission gate on 2 pF gives 0.84 kT/C in .noise, two
       ideal 1 kohm resistors 0.999), so the model's SNDR was optimistic.
     - hides faults
     - Each phase takes the larger of its .noise figure and the kT/C of Cs1 and Cd1 referred to
       the input, kT (Cs1 + Cd1) / Cs1² per side. Both are printed, and the OTA's .noise is kept as
       it was.
     - Block characterisation on a stand-in integ1 with ideal resistors reads the floor within 2%
       (test cases of the block runs); ``model`` prints phase1_noise_over_floor and
       phase2_noise_over_floor at every corner (note First-integrator noise against its budget).
   * - 33
     - Offset and seed. The model ran one seed at the systematic offset of the first integrator,
       while the noise-free SNDR moves by several dB with a DC level at the input (92.55 dB at 0,
       87.9 dB at 0.3 mV in the loop's equations). The SNDR row stood on a best case.
     - hides faults
     - ``model.sndr_db`` is the worst of 16 seeds (noise and capacitor mismatch) at each of three
       offsets: the systematic value and ±6 mV, the offset row's limit. The median, the worst seed
       and its offset are printed beside it.
     - ``sndr`` row at every corner; tests of the worst pick with unequal values in both orders.
   * - 34
     - Bins under the tone. The 1 kHz tone sits on bin 256, the band edge, and bins 255 and 256
       were counted as signal with no noise put back (about 3.8% of the shaped in-band noise,
       0.17 dB). The flicker noise was integrated from 10 Hz while the counted bins start at bin 2.
     - costs margin
     - The noise under every in-band signal bin is read from the bins k ± 2 and k ± 3 and put
       back. The flicker noise is integrated from the lower edge of bin 2 (5.86 Hz).
     - Known-answer test with shaped noise over 100 seeded records: 0.02 dB against the records'
       own bins, where the old count reads 0.17 dB low.
   * - 35
     - Transistor records against the model. Single records of 2048 clocks scatter by several dB,
       and one ss_cold record lost a whole clock period unseen. The lost period came from an
       integration error: ngspice dropped the corners after the wrap of the repeating CLK PWL in a
       quarter of the rising edges, and one long step across the edge flipped the retiming flop
       of the clock generator.
     - hides faults
     - The CLK edge starts 10 ns inside its repeated pattern. Every top-level run counts one phase
       1, one phase 2 and one comparator clock in each period and fails on a lost one. The spectrum
       target runs four records a corner at four tone phases against the model at the same phases,
       with 16 groups of model records as the error bar.
     - Phase check in the sine, dc, wake and power benches and in ``make spectrum``; four records a
       corner at the landed CLK edge lie inside the model's spread at tt and ss_cold. The tt record
       at 0° with short steps through every decision agrees with the model within 0.27 dB, 2.25 dB
       closer than with the ordinary steps (datasheet, Not met; notes Lost clock period and
       Decisions in the tt spectrum record).
   * - 36
     - Worst of 48 runs. Review runs of the model on the CI parameters of ba5a39e with 32 other
       seeds at nine offsets read a worst of 84.89, 85.22 and 84.17 dB at tt, ss_cold and ff_hot,
       against 84.82, 85.72 and 84.21 dB from the bench's 48 runs, so the row was judged on a thin
       sample of the tail.
     - hides faults
     - ``model.sndr_db`` is the worst of 64 seeds at each of the three offsets, 192 runs a corner,
       and the bench stops with an error below 192. The project row ``sndr_margin`` (86 dB) reads
       the same figure.
     - ``model`` prints sndr_runs; a test of the sweep's job list fails below 192 and checks every
       seed at every offset.
   * - 37
     - Common-mode step at the reset release. With the routed sequencer the output common modes
       jumped at the release by up to 8 mV at the CI corners and x2 by −14 mV at ff_hot_lowv,
       where the integrators settled 3.9 us after READY. RST reached the reset switches a
       few ns before ph2 fell, by a margin set by the sequencer's gate delays, and the ota1 CMFB
       replica held cmcref 4.5 to 7.7 mV above the clocked balance point.
     - hides faults
     - rstdrv releases the reset 3.5 to 5.9 ns after ph1 rises, whatever the sequencer's delay. The
       ota1 replica tail is 22.87 um in place of 23.2 um, trimmed on the integ1 with 1.5 pF units.
       Single wake runs moved their steps by several mV with the time step, so the steps are
       judged with a breakpoint every 0.1 ns through every CLK edge. In runs longer than about
       3 ms single long steps flipped the new latch and pulsed the reset, which broke the transistor
       records of commit 6a2e465. The top-level decks now draw CLK with its wrap 400 ns before the
       rising edge and a corner every 2 ns through the phase edges, and every top-level bench and
       record fails a run whose reset rises again after its release (commit 29828ef, note
       Transistor records on the 1.5 pF integrator). The records on 29828ef read 89.65 and 87.23 dB
       at tt and ss_cold, inside the model's spread.
     - ``scripts/wake_step.py --short-steps`` at tt, ss_cold, ff_hot and the three crossings: x1
       steps by at most 4.1 mV and x2 by at most 4.9 mV; the wake rows in CI and ``make
       crossings`` at every corner and crossing, 7.83 to 11.74 us before READY at the three
       crossings on commit 6a2e465 (note Wake: the common-mode step at the reset release). On
       commit 29828ef the wake rows of ``make crossings`` miss with ordinary steps at ff_hot_lowv
       and ff_hot_rchigh and are met by the same runs with short steps. ``make crossings`` now
       judges them on wake_short, the wake deck with a corner every 0.1 ns through each CLK edge:
       met at every crossing on commit bcc05e5, 7.834 to 11.742 us before READY, steps of at most
       4.87 mV (Crossings record). The reset check in
       ``benches/measure.py`` and ``transistor_spectrum.py``, with tests of a pulse after the
       release and of a reset that never falls.
   * - 38
     - Positive full scale of the decimator wraps. A constant +1 gives a sinc3 sum of R cubed, which
       scaled to the word is exactly +2^23 in every mode and reads as −2^23 in WORD[23:0].
     - blocks a row
     - WORD saturates, so −0.9 V reads −2^23 and +0.9 V reads 2^23 − 1 in every mode.
     - The decimator bench runs constant +1 and −1 at every rate, bit-exact against the reference
       model (row ``dec_bench``). Its planted fault, registers one bit short, wraps the +1 sum at
       R = 256 and is caught there (note Sinc3 decimator).
   * - 39
     - Power-up with ENABLE high. Only ENABLE low clears the sequencer, so READY can rise with the
       integrators never reset.
     - blocks wake
     - Datasheet and README: ENABLE low while the supplies rise.
     - Power-up runs in the message of this row's commit.
