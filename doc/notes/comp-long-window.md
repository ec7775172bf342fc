A comparator window of about 100 ns was tried in two forms (schematic). With the summing arrays reset on a delayed phase 2 and cclk opening after the late phase 1, the comparator decided on a floating sum, and the opposite charge of the NMOS (REFN) and PMOS (REFP) threshold switches put -39 mV on its input at tt (about 0.15 FS of threshold shift). With the summing bottom plates held on an extended phase 1 instead, a bench with the real clock generator gave windows of 80.9, 104.7 and 149.7 ns and a 0.1 mV decision in 0.98, 1.18 and 2.25 ns at ff_hot, tt and ss_cold, but the dc bench at ss_cold with -0.5 FS set DP and DN together in 15 of 289 clocks.

Probing that run showed the cause. The top-level benches step up to 50 ns, and a window that opens some 16 ns after the CLK edge, or closes 150 ns after it, is stepped over in a single step of 6 to 12 ns. The StrongARM then sat at a mid-rail point or flipped from step to step, and the two-gate order between the SR latch gating and the StrongARM reset was lost. The window must open close to the CLK edge, where the clock PWL forces fine steps, and the latch must stop listening several ns (not two gates) before the StrongARM resets. Both changes were left unfinished, so the design stands as it was.

A mismatch bench for the comparator offset found the decisions of a small input depend on the step size: with a 0.1 ns limit the sign was inverted from -5 to +5 mV, and with 0.05 ns, 0.01 ns or 1 ns it was monotonic with a trip point within 5 uV of zero (schematic, tt).
