ota2 slew rate in the integrating phase of integ2 for a 0.9 V differential input

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefn refn 0 0.45
vcm vcm 0 0.9

* INPUT
vinp inp 0 1.35
vinn inn 0 0.45

* PHASES
* Reset until 100 ns, phase 1 until 300 ns, phase 2 from 320 ns.
vrst rst 0 pwl(0 {vddd} 100n {vddd} 101n 0)
vrstb rstb 0 pwl(0 0 100n 0 101n {vddd})
vph1e ph1e 0 pwl(0 {vddd} 300n {vddd} 301n 0)
vph1 ph1 0 pwl(0 {vddd} 305n {vddd} 306n 0)
vph1b ph1b 0 pwl(0 0 305n 0 306n {vddd})
vph2 ph2 0 pwl(0 0 320n 0 321n {vddd})
vph2b ph2b 0 pwl(0 {vddd} 320n {vddd} 321n 0)
vph2e ph2e 0 pwl(0 0 320n 0 321n {vddd})
ven en 0 {vddd}

* BIAS
iref vdda ibias 5u
rref vdda ibias 10meg
xbias ibias en vdda 0 vbp vbpc vbnc vbn bias

* DEVICE UNDER TEST
* In phase 2 the summing arrays are off x2, and only the wiring loads it.
xdut inp inn outp outn vgp vgn refn vcm vdda 0
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb integ2
cloadp outp 0 30f
cloadn outn 0 30f

.control
set num_threads=1
save v(outp) v(outn)
tran 0.1n 2.2u 0 2n
* SLEW RATE
* The 20 to 80% slope of the differential output step, which slews through that part.
let od = v(outp) - v(outn)
meas tran od_start find od at=318n
meas tran od_end find od at=2.2u
let low = od_start + 0.2*(od_end - od_start)
let high = od_start + 0.8*(od_end - od_start)
meas tran t_low when od=$&low cross=1
meas tran t_high when od=$&high cross=1
let slew_vps = abs(0.6*(od_end - od_start)/(t_high - t_low))
print od_start od_end slew_vps
.endc
.end
