capacitance on the summing nodes of one array with its comparator, in phase 1 before the decision

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES, REFERENCES AND INPUTS
vdda vdda 0 {vdd}
vrefp refp 0 1.35
vrefn refn 0 0.45
vcm vcm 0 0.9
vup up 0 0.9
vun un 0 0.9
vx1p x1p 0 0.9
vx1n x1n 0 0.9
vx2p x2p 0 0.9
vx2n x2n 0 0.9

* PHASE 1, COMPARATOR CLOCK LOW
vph1 ph1 0 {vddd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vddd}
vclk cclk 0 0
vclr clr 0 0

xsum up un x1p x1n x2p x2n refp refn vcm sp sn ph1 ph1b ph2 ph2b vdda 0 ffsum
xcmp sp sn cclk clr q vdda 0 comp
cq q 0 50f

* TEST CURRENTS
* The summing nodes float in phase 1, so 1 Tohm to VCM sets their DC level.
rdcp sp vcm 1e12
rdcn sn vcm 1e12
itestp 0 sp dc 0 ac 1
itestn 0 sn dc 0 ac 1 180

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
let csum_p = imag(1/v(sp))/omega
let csum_n = -imag(1/v(sn))/omega
print csum_p csum_n
.endc
.end
