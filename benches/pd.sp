cadtrilevel supply current in power-down

.param period=3.90625u t_clock=0.5u t_enable=1
.include $ROOT/benches/top_bench.inc

* INPUT
vinp inp_src 0 0.9
rinp inp_src inp 1k
vinn inn_src 0 0.9
rinn inn_src inn 1k

* ENABLE stays low while CLK runs; the mean is taken over the last eight clocks.
.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(ibias)
tran 10n 41.25u 0 100n
let idda = -i(vdda) * 1e9
let iddd = -i(vddd) * 1e9
let ipin = (v(vdda) - v(ibias)) / 10meg * 1e9
meas tran idda_na avg idda from=10u to=41.25u
meas tran iddd_na avg iddd from=10u to=41.25u
meas tran ipin_na avg ipin from=10u to=41.25u
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
