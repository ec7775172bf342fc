* The wake bench's input, start state, run and measures, shared by wake.sp (ordinary steps, CI) and
* wake_short.sp (short steps through every CLK edge, make crossings).

* INPUT
vinp inp_src 0 0.9
rinp inp_src inp 1k
vinn inn_src 0 0.9
rinn inn_src inn 1k

* Both code latches start set, as they can at power-up.
.ic v(xdut.xcmp1.keep)={vdd} v(xdut.xcmp1.keep_b)=0 v(xdut.xcmp2.keep)={vdd} v(xdut.xcmp2.keep_b)=0

.control
set num_threads=1
save i(vrefp_in) v(dp) v(dn) v(enable) v(ready) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vbp) v(vdda) v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
tran 10n 60u 0 50n
wrdata phases.txt v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)

* DP and DN never high together, and no REFP current, from 10 ns until ENABLE rises
let both_high = v(dp) * v(dn) / (v(vdda) * v(vdda))
let refp_current = abs(i(vrefp_in)) * 1e6
meas tran both_high_max max both_high from=10n to=10u
meas tran refp_peak_ua max refp_current from=10n to=10u
wrdata wake.txt v(enable) v(ready) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vbp) v(vdda)
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
