ota2 loop gain in the integrating phase of the second integrator

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vsense vdda vddm 0
vfix fix 0 0.9
vcm vcm 0 0.9

* CLOCKS HELD IN PH2
vph1 ph1 0 0
vph1b ph1b 0 {vddd}
vph2 ph2 0 {vddd}
vph2b ph2b 0 0
vrst rst 0 0
vrstb rstb 0 {vddd}
ven en 0 {vddd}

* BIAS
iref vdda ibias 5u
rref vdda ibias 10meg
xbias ibias en vddm 0 vbp vbpc vbnc vbn bias

* DEVICE UNDER TEST
xdut inp inn outp outn vddm 0 vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b rst rstb ota2
cloadp outp 0 1p
cloadn outn 0 1p

* LOOP BREAK
vinjp fbp outp dc 0 ac 0.5
vinjn fbn outn dc 0 ac 0.5 180
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* TEST CURRENTS
* Zero but for the gain over the swing at the end.
igp 0 inp dc 0
ign 0 inn dc 0

* INTEGRATING-PHASE NETWORK
xcip fbp inn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcin fbn inp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcsp inp fix sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn inn fix sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* BENCH-ONLY DC POINT
* The DC point is set here, outside the block, by 1 Tohm resistors beside Ci and Cs and by a servo on the CMFB node xdut.cmc.
* Each resistor pair has the time constant of its capacitor pair, so the feedback factor stays flat down to DC, and vreturn puts the inputs at 0.45 V.
vreturn return 0 -0.45
rdcp fbp inn 1e12
rdcn fbn inp 1e12
rdsp inp return 2e12
rdsn inn return 2e12
* The servo leaves cmc at the replica reference cmcref plus the output common-mode error, which is the charge that the preset and the ph1 refresh hold on the CMFB capacitors. It senses through a 1 s low-pass, so it is open at every analysis frequency.
bocm ocm 0 v=0.5*(v(outp)+v(outn))
rlow ocm ocmlow 1
clow ocmlow 0 1
bservo servo 0 v=v(xdut.cmcref)+v(ocmlow)-v(vcm)
rservo servo xdut.cmc 1g
rforce xdut.cmc force 1e15
vforce force 0 dc 0 ac 0

.control
set num_threads=1

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
op
let cmcop = v(xdut.cmc)
let iddop = i(vsense)
ac dec 20 0.1 1g
let vod = v(outp)-v(outn)
let tv = -vod/(v(fbp)-v(fbn))
let aol = vod/(v(inp)-v(inn))

* DIFFERENTIAL LOOP, CURRENT INJECTION
* Tv and Ti are combined as T = (Tv*Ti - 1)/(Tv + Ti + 2), which includes the loading at the break.
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 0.1 1g
let ia = i(vinjp) - i(vinjn) + 1
let ib = i(vinjn) - i(vinjp)
let ti = ia/ib
let tva = ac1.tv
let t = (tva*ti - 1)/(tva + ti + 2)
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
* cm_pm_deg comes from the CM loop opened at the internal node xdut.cmc, so the extracted netlist must keep that node name.
* H is v(cmc) over the output common mode with the loop closed and a CM current injected at the outputs, G is the output common mode with cmc forced to its operating point, and T = -G*H.
alter @iinjn[acphase] = 0
ac dec 20 1k 1g
let hcm = v(xdut.cmc)/(0.5*(v(outp)+v(outn)))

* COMMON-MODE LOOP, FORWARD PATH
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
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
* A loop that never crosses unity gain leaves its phase margin at 180 - 180 = 0, so a failed search reads as a failed margin.
let gain_db = db(ac1.aol[0])
let pm_deg = 180 + ac2.phugf - 180*(ac2.ugf eq 0)
let cm_pm_deg = 180 + phcm - 180*(cmugf eq 0)
let idd_ua = 1e6*op1.iddop
let ugf_mhz = ac2.ugf/1e6
let cm_ugf_khz = cmugf/1e3
print gain_db pm_deg cm_pm_deg idd_ua ugf_mhz cm_ugf_khz

* GAIN OVER THE SWING
* DC currents at the inputs push each output 0.25 V from VCM through the 1 Tohm feedback
* resistors, one way and then the other, with cmc free again. The gain is read with the
* voltage injection as above, and gain_swing_db is the smallest of the three points.
alter rforce 1e15
alter vforce dc = 0
alter @vforce[acmag] = 0
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
set gain_centre = $&gain_db
setplot const
let gain_swing_db = $gain_centre
let vod_swing_v = 1
compose push values (-0.25p) 0.25p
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
  let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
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
