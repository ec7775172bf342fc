first integrator charge per clock for codes 0 and +1 or -1 at a DC input

.param period=3.90625u
.param dc_fs=0.5
.include $ROOT/benches/integ1_bench.inc

* INPUT
vinp inp_src 0 {0.9+dc_fs*0.45}
rinp inp_src inp 1k
vinn inn_src 0 {0.9-dc_fs*0.45}
rinn inn_src inn 1k
vlevel level 0 {dc_fs}

* CODE
* From clock 3 on, every other clock carries the code that a DC input of this sign needs (+1 or -1),
* the rest code 0, so x1 stays between 0 and k1 u as it does in the loop.
.param code_high={dc_fs > 0 ? vddd : 0}
.param code_low={dc_fs > 0 ? 0 : vddd}
vdp dp 0 pulse(0 {code_high} {0.5u+3.25*period} 2n 2n {period-2n} {2*period})
vdn dn 0 pulse(0 {code_low} {0.5u+3.25*period} 2n 2n {period-2n} {2*period})

.control
set num_threads=1
save v(x1p) v(x1n) v(dp) v(dn) v(level)
tran 10n 137.3u 0 50n
wrdata split.txt v(x1p) v(x1n) v(dp) v(dn) v(level)
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
