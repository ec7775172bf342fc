comp decision window from the clock generator, summing arrays and comparators

.param du1=4m du2=-4m

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_src 0 1.35
rrefp refp_src refp 10
crefp refp 0 100n
vrefn refn_src 0 0.45
rrefn refn_src refn 10
crefn refn 0 100n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 100n

* CLOCK
* CLK rises at 0.2 us + k * period. The first phase 1 ends near 6.06 us and the second near
* 9.97 us, and a window opens after each.
vclk clk_src 0 pulse(0 {vddd} 0.2u 2n 2n 1.951u 3.90625u)
rclk clk_src clk 100
vrun run 0 pwl(0 0 1u 0 1.002u {vddd})
vclr clr 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xclk clk run ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b ph2e ph2eb cclk vddd 0 clkgen

* LOOP STATE
* y sits just above the +1/2 threshold in the first window and just below it in the second,
* by du1 and du2 of u, with x1 = +0.1 V and x2 = -0.1 V. The integrator outputs step in each
* phase 2, as they do in the modulator.
vdu du 0 pwl(0 {du1} 7u {du1} 7.01u {du2})
vdx dx 0 pwl(0 0.1 6.5u 0.1 6.51u -0.2 7.5u -0.2 7.51u 0.1)
eup up_src 0 vol='0.9 + 0.193 + v(du) / 2'
eun un_src 0 vol='0.9 - 0.193 - v(du) / 2'
ex1p x1p_src 0 vol='0.9 + v(dx) / 2'
ex1n x1n_src 0 vol='0.9 - v(dx) / 2'
ex2p x2p_src 0 vol='0.9 - v(dx) / 2'
ex2n x2n_src 0 vol='0.9 + v(dx) / 2'
rup up_src up 1k
run_ un_src un 1k
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k
rx2p x2p_src x2p 1k
rx2n x2n_src x2n 1k

* QUANTIZER
xsum1 up un x1p x1n x2p x2n refp refn vcm sum1p sum1n ph1s ph1sb ph2 ph2b vdda 0 ffsum
xsum2 un up x1n x1p x2n x2p refp refn vcm sum2p sum2n ph1s ph1sb ph2 ph2b vdda 0 ffsum
xcmp1 sum1p sum1n cclk clr dp vdda 0 comp
xcmp2 sum2p sum2n cclk clr dn vdda 0 comp
cdp dp 0 50f
cdn dn 0 50f

* OTHER PHASE LOADS
* The integrator switches, as in the clkgen bench
cph1 ph1 0 0.5p
cph1b ph1b 0 0.5p
cph2 ph2 0 0.5p
cph2b ph2b 0 0.5p
cph1e ph1e 0 0.3p
cph1eb ph1eb 0 0.3p
cph2e ph2e 0 0.3p
cph2eb ph2eb 0 0.3p

* A sum of 0.1 mV needs the charge on the summing nodes kept to a few uV.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.csparam half = {vdd/2}
.csparam low = {vdd/10}

.control
set num_threads=1
save v(cclk) v(dp) v(dn) v(sum1p) v(sum1n) v(ph1s)

* TRIM RUN
* A first run at +/-4 mV of u finds the gain and offset from u to the comparator input, and
* the second run places that input at +/-0.1 mV when cclk starts to rise.
tran 0.05n 10.3u 0 1n
let held = v(sum1p) - v(sum1n)
meas tran held_plus find held when v(cclk)=$&low rise=1 td=5u
meas tran held_minus find held when v(cclk)=$&low rise=2 td=5u
let gain = (held_plus - held_minus) / (4m - -4m)
let offset = (held_plus + held_minus) / 2
let du_plus = (0.1m - offset) / gain
let du_minus = (-0.1m - offset) / gain
alterparam du1 = $&du_plus
alterparam du2 = $&du_minus
reset

* DECISION RUN
tran 0.05n 10.3u 0 1n
let held = v(sum1p) - v(sum1n)
meas tran input_plus find held when v(cclk)=$&low rise=1 td=5u
meas tran input_minus find held when v(cclk)=$&low rise=2 td=5u
meas tran decide_plus trig v(cclk) val=$&half rise=1 td=5u targ v(dp) val=$&half rise=1 td=5u
meas tran decide_minus trig v(cclk) val=$&half rise=2 td=5u targ v(dp) val=$&half fall=1 td=5u
meas tran window trig v(cclk) val=$&half rise=1 td=5u targ v(cclk) val=$&half fall=1 td=5u
meas tran window_late trig v(cclk) val=$&half rise=2 td=5u targ v(cclk) val=$&half fall=2 td=5u
meas tran reset_after trig v(cclk) val=$&half fall=1 td=5u targ v(ph1s) val=$&half fall=1 td=5u
let both = v(dp) * v(dn) / (half * half * 4)
meas tran both_high_max max both from=1u to=10.3u

* FIGURES
let input_plus_mv = input_plus * 1e3
let input_minus_mv = input_minus * 1e3
let decide_ns = decide_plus * 1e9
if decide_minus gt decide_plus
  let decide_ns = decide_minus * 1e9
end
let window_ns = window * 1e9
if window_late lt window
  let window_ns = window_late * 1e9
end
let window_margin_ns = window_ns - decide_ns
let guard_ns = reset_after * 1e9
meas tran dp_first find v(dp) at=9.5u
meas tran dp_second find v(dp) at=10.3u
meas tran dn_peak max v(dn) from=1u to=10.3u
let sign_ok = (dp_first gt half) * (dp_second lt half) * (dn_peak lt half)
print input_plus_mv
print input_minus_mv
print decide_ns
print window_ns
print window_margin_ns
print guard_ns
print sign_ok

shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
