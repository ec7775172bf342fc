cadtrilevel wake-up from power-down to READY and settled integrators

.param period=3.90625u t_clock=0.5u
.param enable_phase=0.52
.param t_enable={0.5u+2*period+enable_phase*period}
.include $ROOT/benches/top_bench.inc

.include $ROOT/benches/wake.inc
.end
