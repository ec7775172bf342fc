first integrator systematic offset referred to its input, no mismatch

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param period=3.90625u
.include $ROOT/benches/integ1_bench.inc

* INPUT AND CODE
vinp inp_src 0 0.9
rinp inp_src inp 1k
vinn inn_src 0 0.9
rinn inn_src inn 1k
vdp dp 0 0
vdn dn 0 0

.csparam start = {0.5u+3.5*period-20n}
.csparam end = {0.5u+19.5*period-20n}

.control
set num_threads=1
save v(x1p) v(x1n)
tran 10n 77u 0 50n

* x1 is read late in phase 1 of clocks 3 and 19, 16 integrations apart, with k1 = 0.5
let x1 = v(x1p) - v(x1n)
meas tran x1_start find x1 at=$&start
meas tran x1_end find x1 at=$&end
let integ1_offset_v = (x1_end - x1_start)/(16*0.5)
print integ1_offset_v
.endc
.end
