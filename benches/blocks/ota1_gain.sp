ota1 gain over the output swing and loop unity-gain frequency, through the virtual grounds of integ1

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp 0 1.35
vrefn refn 0 0.45
vcm vcm 0 0.9

* INPUT
vinp inp_src 0 0.9
rinp inp_src inp 1k
vinn inn_src 0 0.9
rinn inn_src inn 1k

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

* DEVICE UNDER TEST
xdut inp inn outp outn vgp vgn sp spb sn snb sz szb refp refn vcm vdda 0
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb integ1
cloadp outp 0 40f
cloadn outn 0 40f

* TEST CURRENTS
* The DC values push the outputs apart through the 1 Gohm feedback resistors, 1 nA per
* volt on each side.
igp 0 vgp dc 0 ac 0
ign 0 vgn dc 0 ac 0
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

* BENCH-ONLY DC POINT
vreturn return 0 0
rdcp outp vgn 1e9
rdcn outn vgp 1e9
rdsp vgn return 1e9
rdsn vgp return 1e9
bocm ocm 0 v=0.5*(v(outp)+v(outn))
rlow ocm ocmlow 1
clow ocmlow 0 1
bservo servo 0 v=v(xdut.xota_cmcref)+v(ocmlow)-v(vcm)
rservo servo xdut.xota_cmc 1g

.control
set num_threads=1

* GAIN OVER THE SWING
* Each point is an operating point with the DC currents set and one AC point at 0.1 Hz.
compose push values (-0.3n) (-0.225n) (-0.15n) (-0.075n) 0 0.075n 0.15n 0.225n 0.3n
let point = 0
while point < length(push)
  let current = push[point]
  alter @igp[dc] = $&current
  let current = -push[point]
  alter @ign[dc] = $&current
  alter @igp[acmag] = 0.5
  alter @ign[acmag] = 0.5
  alter @ign[acphase] = 180
  op
  let vout = v(outp) - v(outn)
  set vout = $&vout
  ac lin 1 0.1 0.1
  let gain = db((v(outp) - v(outn))/(v(vgp) - v(vgn)))
  set gain = $&gain
  echo "gain_point = $vout $gain"
  setplot const
  destroy all
  let point = point + 1
end

* LOOP GAIN AT THE BALANCED POINT
* The return ratio of the OTA transconductance from the 2 x 2 impedance matrix of the
* virtual-ground and output ports, as in the ota1 testbench.
alter @igp[dc] = 0
alter @ign[dc] = 0
op
ac dec 20 0.1 1g
let z11 = v(vgp)-v(vgn)
let z21 = v(outp)-v(outn)
alter @igp[acmag] = 0
alter @ign[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
alter @ion[acphase] = 180
ac dec 20 0.1 1g
let z12 = v(vgp)-v(vgn)
let z22 = v(outp)-v(outn)
let det = ac1.z11*z22 - z12*ac1.z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -ac1.z21/det
let y22 = ac1.z11/det
let g = y12 - y21
let t = g*y12/(y11*y22 - y12*y12)
let mt = mag(t)
let fr = real(frequency)
let k = 0
let n = length(mt)
let ugf = 0
while k lt n - 1
  if mt[k] ge 1 and mt[k+1] lt 1 and ugf eq 0
    let x = ln(mt[k])/(ln(mt[k]) - ln(mt[k+1]))
    let ugf = fr[k]*(fr[k+1]/fr[k])^x
  end
  let k = k + 1
end
let ota1_ugf_hz = ugf
print ota1_ugf_hz
.endc
.end
