ota2 gain over the output swing and loop unity-gain frequency in the integrating-phase network

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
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
xbias ibias en vdda 0 vbp vbpc vbnc vbn bias

* DEVICE UNDER TEST
xdut inp inn outp outn vdda 0 vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b rst rstb ota2
cloadp outp 0 1p
cloadn outn 0 1p

* LOOP BREAK
vinjp fbp outp dc 0 ac 0
vinjn fbn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* TEST CURRENTS
* The DC values push the outputs apart through the 1 Tohm feedback resistors, 1 pA per
* volt on each side.
igp 0 inp dc 0
ign 0 inn dc 0

* INTEGRATING-PHASE NETWORK
xcip fbp inn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcin fbn inp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcsp inp fix sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsn inn fix sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* BENCH-ONLY DC POINT
vreturn return 0 -0.45
rdcp fbp inn 1e12
rdcn fbn inp 1e12
rdsp inp return 2e12
rdsn inn return 2e12
bocm ocm 0 v=0.5*(v(outp)+v(outn))
rlow ocm ocmlow 1
clow ocmlow 0 1
bservo servo 0 v=v(xdut.cmcref)+v(ocmlow)-v(vcm)
rservo servo xdut.cmc 1g

.control
set num_threads=1

* GAIN OVER THE SWING
compose push values (-0.3p) (-0.225p) (-0.15p) (-0.075p) 0 0.075p 0.15p 0.225p 0.3p
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
let point = 0
while point < length(push)
  let current = push[point]
  alter @ign[dc] = $&current
  let current = -push[point]
  alter @igp[dc] = $&current
  op
  let vout = v(outp) - v(outn)
  set vout = $&vout
  ac lin 1 0.1 0.1
  let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  set gain = $&gain
  echo "gain_point = $vout $gain"
  setplot const
  destroy all
  let point = point + 1
end

* LOOP GAIN AT THE BALANCED POINT
* Voltage and current injection at the break, combined as in the ota2 testbench.
alter @igp[dc] = 0
alter @ign[dc] = 0
op
ac dec 20 0.1 1g
let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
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
let ota2_ugf_hz = ugf
print ota2_ugf_hz
.endc
.end
