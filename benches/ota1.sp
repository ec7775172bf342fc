ota1 loop gain in the integrating phase, reached through the virtual-ground ports of integ1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vsense vdda vddm 0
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
xbias ibias en vddm 0 vbp vbpc vbnc vbn bias

* DEVICE UNDER TEST
* Cs1 and Cd1 reach the virtual grounds and Ci1 closes the loop inside integ1, so the loop is
* never broken. In phase 2 the next stages are off x1, and only the wiring of x1 loads it.
xdut inp inn outp outn vgp vgn sp spb sn snb sz szb refp refn vcm vddm 0
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb integ1
cloadp outp 0 40f
cloadn outn 0 40f

* TEST CURRENTS
* Differential currents into the virtual grounds (port 1) and into the outputs (port 2).
igp 0 vgp dc 0 ac 0
ign 0 vgn dc 0 ac 0
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

* BENCH-ONLY DC POINT
* Ci1 and the sampling capacitors leave the virtual grounds with no DC path, so resistors
* beside them set the DC point. Each pair has the time constant of its capacitors, so the
* feedback factor stays flat down to DC, and vreturn puts the virtual grounds at 0.45 V.
* They are 1 Gohm because the junction leakage of the switches at 85 C pulled the virtual
* grounds to 0.1 V through 1 Tohm. The 1 Gohm load reads the gain about 0.6 dB low at ff_hot.
vreturn return 0 0
rdcp outp vgn 1e9
rdcn outn vgp 1e9
rdsp vgn return 1e9
rdsn vgp return 1e9
* The servo leaves the CMFB node at the replica reference cmcref plus the output common-mode error,
* the charge that the preset and the phase 1 refresh hold on the CMFB capacitors. It senses through
* a 1 s low-pass, so it is open at every analysis frequency. On the extracted netlist the nodes are
* xota_cmc and xota_cmcref.
bocm ocm 0 v=0.5*(v(outp)+v(outn))
rlow ocm ocmlow 1
clow ocmlow 0 1
bservo servo 0 v=v(xdut.xota.cmcref)+v(ocmlow)-v(vcm)
rservo servo xdut.xota.cmc 1g
rforce xdut.xota.cmc force 1e15
vforce force 0 dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let cmcop = v(xdut.xota.cmc)
let iddop = i(vsense)

* DIFFERENTIAL LOOP
* Two current injections give the 2 x 2 impedance matrix of the virtual-ground and output ports.
* Its non-reciprocal part is the OTA's transconductance g, and the loop gain is the return ratio
* of g, T = -g z0_12, where z0 is the matrix with g removed. On the bare OTA with the loop
* broken, this matched the voltage and current injection method within 0.01 dB and 0.01 deg.
alter @igp[acmag] = 0.5
alter @ign[acmag] = 0.5
alter @ign[acphase] = 180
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
let pt = 180/pi*cph(t)
let fr = real(frequency)
let k = 0
let n = length(mt)
let ugf = 0
let phugf = 0
while k lt n - 1
  if mt[k] ge 1 and mt[k+1] lt 1 and ugf eq 0
    let x = ln(mt[k])/(ln(mt[k]) - ln(mt[k+1]))
    let ugf = fr[k]*(fr[k+1]/fr[k])^x
    let phugf = pt[k] + x*(pt[k+1] - pt[k])
  end
  let k = k + 1
end

* COMMON-MODE LOOP, RETURN PATH
* H is the CMFB node over the output common mode with the loop closed and a common-mode current
* injected at the outputs, G is the output common mode with the CMFB node forced to its
* operating point, and T = -G*H.
alter @ion[acphase] = 0
ac dec 20 1k 1g
let hcm = v(xdut.xota.cmc)/(0.5*(v(outp)+v(outn)))

* COMMON-MODE LOOP, FORWARD PATH
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter vforce dc = op1.cmcop
alter @vforce[acmag] = 1
alter rforce 1m
ac dec 20 1k 1g
let tcm = -0.5*(v(outp)+v(outn))*ac3.hcm
let mt = mag(tcm)
let pt = 180/pi*cph(tcm)
let fr = real(frequency)
let k = 0
let n = length(mt)
let cmugf = 0
let phcm = 0
while k lt n - 1
  if mt[k] ge 1 and mt[k+1] lt 1 and cmugf eq 0
    let x = ln(mt[k])/(ln(mt[k]) - ln(mt[k+1]))
    let cmugf = fr[k]*(fr[k+1]/fr[k])^x
    let phcm = pt[k] + x*(pt[k+1] - pt[k])
  end
  let k = k + 1
end

* FIGURES
* The DC gain is the output over the virtual grounds with the current fed into the virtual
* grounds. A loop that never crosses unity gain leaves its margin at 0, so a failed search
* reads as a failed margin.
let gain_db = db(ac1.z21[0]/ac1.z11[0])
let pm_deg = 180 + ac2.phugf - 180*(ac2.ugf eq 0)
let cm_pm_deg = 180 + phcm - 180*(cmugf eq 0)
let idd_ua = 1e6*op1.iddop
let ugf_mhz = ac2.ugf/1e6
let cm_ugf_khz = cmugf/1e3
print gain_db pm_deg cm_pm_deg idd_ua ugf_mhz cm_ugf_khz

* GAIN OVER THE SWING
* DC currents at the virtual grounds push each output 0.25 V from VCM through the 1 Gohm
* feedback resistors, one way and then the other, with the CMFB node free again. The gain
* is read as above at each point, and gain_swing_db is the smallest of the three.
alter rforce 1e15
alter vforce dc = 0
alter @vforce[acmag] = 0
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @igp[acmag] = 0.5
alter @ign[acmag] = 0.5
alter @ign[acphase] = 180
set gain_centre = $&gain_db
setplot const
let gain_swing_db = $gain_centre
let vod_swing_v = 1
compose push values (-0.25n) 0.25n
let point = 0
while point < 2
  let current = push[point]
  alter @igp[dc] = $&current
  let current = -push[point]
  alter @ign[dc] = $&current
  op
  let vod = abs(v(outp) - v(outn))
  set vod = $&vod
  ac lin 1 0.1 0.1
  let gain = db((v(outp) - v(outn))/(v(vgp) - v(vgn)))
  set gain = $&gain
  setplot const
  if $gain lt gain_swing_db
    let gain_swing_db = $gain
  end
  if $vod lt vod_swing_v
    let vod_swing_v = $vod
  end
  let point = point + 1
end
print gain_swing_db vod_swing_v

* CPU TIME
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
