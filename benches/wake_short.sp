cadtrilevel wake-up from power-down to READY and settled integrators, with short steps through every CLK edge

.param period=3.90625u t_clock=0.5u
.param enable_phase=0.52
.param t_enable={0.5u+2*period+enable_phase*period}
.include $ROOT/benches/top_bench.inc

* With the bench's ordinary steps, x2's common mode drifts by 13 to 18 mV after the release at ff_hot_lowv
* and ff_hot_rchigh, a charge error on the floating CMFB nodes that moves with the step history; a
* corner every 0.1 ns through each CLK edge removes it (note Wake: the common-mode step at the reset release).
.include $ROOT/benches/short_steps.inc

.include $ROOT/benches/wake.inc
.end
