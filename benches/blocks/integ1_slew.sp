ota1 slew rate in the integrating phase of integ1 for the largest step, u = +FS with code -1

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp 0 1.35
vrefn refn 0 0.45
vcm vcm 0 0.9

* INPUT AT +FS
vinp inp_src 0 1.35
rinp inp_src inp 1k
vinn inn_src 0 0.45
rinn inn_src inn 1k

* PHASES
* Reset until 100 ns, phase 1 until 300 ns, phase 2 with code -1 from 320 ns.
vrst rst 0 pwl(0 {vddd} 100n {vddd} 101n 0)
vrstb rstb 0 pwl(0 0 100n 0 101n {vddd})
vph1e ph1e 0 pwl(0 {vddd} 300n {vddd} 301n 0)
vph1 ph1 0 pwl(0 {vddd} 305n {vddd} 306n 0)
vph1b ph1b 0 pwl(0 0 305n 0 306n {vddd})
vph2 ph2 0 pwl(0 0 320n 0 321n {vddd})
vph2b ph2b 0 pwl(0 {vddd} 320n {vddd} 321n 0)
vph2e ph2e 0 pwl(0 0 320n 0 321n {vddd})
vsz sz 0 pwl(0 {vddd} 315n {vddd} 316n 0)
vszb szb 0 pwl(0 0 315n 0 316n {vddd})
vsn sn 0 pwl(0 0 320n 0 321n {vddd})
vsnb snb 0 pwl(0 {vddd} 320n {vddd} 321n 0)
vsp sp 0 0
vspb spb 0 {vddd}
ven en 0 {vddd}

* BIAS
iref vdda ibias 5u
rref vdda ibias 10meg
xbias ibias en vdda 0 vbp vbpc vbnc vbn bias

* DEVICE UNDER TEST
* In phase 2 the next stages are off x1, and only the wiring loads it.
xdut inp inn outp outn vgp vgn sp spb sn snb sz szb refp refn vcm vdda 0
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb integ1
cloadp outp 0 40f
cloadn outn 0 40f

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
