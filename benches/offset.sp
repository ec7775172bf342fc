first integrator offset referred to its input

.param period=3.90625u
.include $ROOT/benches/integ1_bench.inc

* INPUT AND CODE
vinp inp_src 0 0.9
rinp inp_src inp 1k
vinn inn_src 0 0.9
rinn inn_src inn 1k
vdp dp 0 0
vdn dn 0 0

* x1 is read late in phase 1 of clocks 3 and 19, 16 integrations apart, with k1 = 0.5
.meas tran x1_start find par('v(x1p)-v(x1n)') at={0.5u+3.5*period-20n}
.meas tran x1_end find par('v(x1p)-v(x1n)') at={0.5u+19.5*period-20n}
.meas tran vos_mv param='(x1_end-x1_start)/(16*0.5)*1000'

.control
set num_threads=1
tran 10n 77u 0 50n
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
