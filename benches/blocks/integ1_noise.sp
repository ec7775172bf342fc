first integrator noise referred to the input, in one clock phase

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option sparse
$PARAMS

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp 0 1.35
vrefn refn 0 0.45
vcm vcm 0 dc 0.9 ac 1
vinp inp 0 0.9
vinn inn 0 0.9

* CLOCKS HELD IN ONE PHASE, CODE 0
vph1 ph1 0 {vddd*(1-phase2)}
vph1b ph1b 0 {vddd*phase2}
vph1e ph1e 0 {vddd*(1-phase2)}
vph2 ph2 0 {vddd*phase2}
vph2b ph2b 0 {vddd*(1-phase2)}
vph2e ph2e 0 {vddd*phase2}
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

* CHARGE ON THE SAMPLING AND DAC CAPACITORS
* The charge that Cs1 and Cd1 hand to Ci1 at the end of phase 2, over Cs1, is the error
* referred to u. The top plates reach the virtual grounds in phase 2, so the OTA noise
* arrives through both capacitors.
bcharge charge 0 v=(v(xdut.bsp)-v(xdut.tpp)) + cd_over_cs_p*(v(xdut.bdp)-v(xdut.tpp))
+ - (v(xdut.bsn)-v(xdut.tpn)) - cd_over_cs_n*(v(xdut.bdn)-v(xdut.tpn))

.control
set num_threads=1
op
noise v(charge) vcm dec 10 1 10g 1
echo "band = whole"
print all
setplot const
destroy all
* The band starts at the lower edge of bin 2 of a 2^16-point record at 256 kHz (1.5 bins of
* 3.906 Hz), since the SNDR counts the noise from bin 2 up.
noise v(charge) vcm dec 20 5.859375 1k 1
echo "band = signal"
print all
.endc
.end
