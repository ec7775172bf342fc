capacitance on the virtual grounds of both integrators in the integrating phase

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp 0 1.35
vrefn refn 0 0.45
vcm vcm 0 0.9
vinp inp 0 0.9
vinn inn 0 0.9

* CLOCKS HELD IN PHASE 2, CODE 0
vph1 ph1 0 0
vph1b ph1b 0 {vddd}
vph1e ph1e 0 0
vph2 ph2 0 {vddd}
vph2b ph2b 0 0
vph2e ph2e 0 {vddd}
vrst rst 0 0
vrstb rstb 0 {vddd}
vsp sp 0 0
vspb spb 0 {vddd}
vsn sn 0 0
vsnb snb 0 {vddd}
vsz sz 0 {vddd}
vszb szb 0 0
ven en 0 {vddd}

* BIAS
iref vdda ibias 5u
rref vdda ibias 10meg
xbias ibias en vdda 0 vbp vbpc vbnc vbn bias

* FIRST INTEGRATOR
* The outputs are held at AC ground by 1 F, so the OTA current does not reach the virtual
* grounds, and the admittance there is that of the capacitance on them alone.
xint1 inp inn x1p x1n vg1p vg1n sp spb sn snb sz szb refp refn vcm vdda 0
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb integ1
chold1p x1p 0 1
chold1n x1n 0 1
rdc1p x1p vg1n 1e9
rdc1n x1n vg1p 1e9
rds1p vg1n 0 1e9
rds1n vg1p 0 1e9
bocm1 ocm1 0 v=0.5*(v(x1p)+v(x1n))
rlow1 ocm1 ocmlow1 1
clow1 ocmlow1 0 1
bservo1 servo1 0 v=v(xint1.xota_cmcref)+v(ocmlow1)-v(vcm)
rservo1 servo1 xint1.xota_cmc 1g
itest1p 0 vg1n dc 0 ac 1
itest1n 0 vg1p dc 0 ac 1 180

* SECOND INTEGRATOR
vx1p x1s 0 0.9
vx1n x1sn 0 0.9
xint2 x1s x1sn x2p x2n vg2p vg2n refn vcm vdda 0
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb integ2
chold2p x2p 0 1
chold2n x2n 0 1
rdc2p x2p vg2n 1e9
rdc2n x2n vg2p 1e9
rds2p vg2n 0 1e9
rds2n vg2p 0 1e9
bocm2 ocm2 0 v=0.5*(v(x2p)+v(x2n))
rlow2 ocm2 ocmlow2 1
clow2 ocmlow2 0 1
bservo2 servo2 0 v=v(xint2.xota.cmcref)+v(ocmlow2)-v(vcm)
rservo2 servo2 xint2.xota.cmc 1g
itest2p 0 vg2n dc 0 ac 1
itest2n 0 vg2p dc 0 ac 1 180

.control
set num_threads=1
op
print v(vg1p) v(vg1n) v(vg2p) v(vg2n) v(x1p) v(x1n) v(x2p) v(x2n)
ac lin 1 100k 100k
let omega = 2*pi*100k
let cvg1n = imag(1/v(vg1n))/omega
let cvg1p = -imag(1/v(vg1p))/omega
let cvg2n = imag(1/v(vg2n))/omega
let cvg2p = -imag(1/v(vg2p))/omega
print cvg1n cvg1p cvg2n cvg2p
.endc
.end
