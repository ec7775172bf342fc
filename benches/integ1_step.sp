first integrator steps for each DAC code at u = +0.25 FS

.param period=3.90625u
.include $ROOT/benches/integ1_bench.inc

* INPUT
vinp inp_src 0 {0.9+0.25*0.45}
rinp inp_src inp 1k
vinn inn_src 0 {0.9-0.25*0.45}
rinn inn_src inn 1k

* CODE
* Code 0 in clock 2, +1 in clock 3 and -1 in clock 4, each set during phase 1 of its clock.
vdp dp 0 pwl(0 0 {0.5u+3.25*period} 0 {0.5u+3.25*period+2n} {vddd} {0.5u+4.25*period} {vddd} {0.5u+4.25*period+2n} 0)
vdn dn 0 pwl(0 0 {0.5u+4.25*period} 0 {0.5u+4.25*period+2n} {vddd} {0.5u+5.25*period} {vddd} {0.5u+5.25*period+2n} 0)

* STEPS IN FULL-SCALE UNITS
* Expected k1 (u - v) with k1 = 0.5: +0.125, -0.375 and +0.625.
.meas tran x1_a find par('v(x1p)-v(x1n)') at={0.5u+2.5*period-20n}
.meas tran x1_b find par('v(x1p)-v(x1n)') at={0.5u+3.5*period-20n}
.meas tran x1_c find par('v(x1p)-v(x1n)') at={0.5u+4.5*period-20n}
.meas tran x1_d find par('v(x1p)-v(x1n)') at={0.5u+5.5*period-20n}
.meas tran step_zero_fs param='(x1_b-x1_a)/0.9'
.meas tran step_plus_fs param='(x1_c-x1_b)/0.9'
.meas tran step_minus_fs param='(x1_d-x1_c)/0.9'
.meas tran step_error_pct param='100*max(abs(step_zero_fs-0.125),max(abs(step_plus_fs+0.375),abs(step_minus_fs-0.625)))'

.control
set num_threads=1
tran 10n 24u 0 50n
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
