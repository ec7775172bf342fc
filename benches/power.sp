cadtrilevel active power while converting a sine

.param period=3.90625u t_clock=0.5u t_enable=1u
.param amplitude=0.70795
.include $ROOT/benches/top_bench.inc

* INPUT
vinp inp_src 0 sin(0.9 {amplitude*0.45} 1k)
rinp inp_src inp 1k
vinn inn_src 0 sin(0.9 {-amplitude*0.45} 1k)
rinn inn_src inn 1k

.control
set num_threads=1
save v(ready) v(vdda) v(vddd) v(refp_src) v(refn_src) v(vcm_src) i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm) v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
tran 10n 90u 0 50n
wrdata phases.txt v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)

* 16 clocks from the first CLK edge after READY
meas tran t_ready when v(ready)=0.9 rise=1
let t_start = 0.5u + 3.90625u * ceil((t_ready - 0.5u) / 3.90625u)
let t_stop = t_start + 16 * 3.90625u
let power = -v(vdda)*i(vdda) - v(vddd)*i(vddd) - v(refp_src)*i(vrefp) - v(refn_src)*i(vrefn) - v(vcm_src)*i(vvcm)
meas tran power_w avg power from=$&t_start to=$&t_stop
let vdda_power = -v(vdda)*i(vdda)
meas tran vdda_w avg vdda_power from=$&t_start to=$&t_stop
let active_uw = power_w * 1e6
let vdda_uw = vdda_w * 1e6
print active_uw vdda_uw
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
