.subckt integ1 inp inn outp outn vgp vgn sp spb sn snb sz szb refp refn vcm vdda vss
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb

* Cs1 = Cd1 = 2 pF and Ci1 = 4 pF per side give k1 = 0.5 (python -m cadtrilevel.ntf).
* The INP-side capacitors feed vgn, whose Ci1 runs to outp, so x1 = outp - outn moves by k1 (u - v).

* OTA
xota vgp vgn outp outn vdda vss vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b rst rstb ota1

* INPUT SAMPLING, POSITIVE SIDE
xcsp tpp bsp sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xsinp inp bsp ph1 ph1b vdda vss tgate
xscmp vcm bsp ph2 ph2b vdda vss tgate

* INPUT SAMPLING, NEGATIVE SIDE
xcsn tpn bsn sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xsinn inn bsn ph1 ph1b vdda vss tgate
xscmn vcm bsn ph2 ph2b vdda vss tgate

* TRI-LEVEL DAC, POSITIVE SIDE
* Code +1 takes this plate to REFP and the other to REFN, -1 the reverse, 0 leaves both at VCM.
xcdp tpp bdp sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xdzp vcm bdp sz szb vdda vss tgate
xdpp refp bdp spb vdda pswitch
xdnp refn bdp sn vss nswitch

* TRI-LEVEL DAC, NEGATIVE SIDE
xcdn tpn bdn sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xdzn vcm bdn sz szb vdda vss tgate
xdpn refn bdn sp vss nswitch
xdnn refp bdn snb vdda pswitch

* TOP PLATES
* Early phases open the top plates first, so the bottom-plate switches inject no signal charge.
xtrp refn tpp ph1e vss nswitch
xtrn refn tpn ph1e vss nswitch
xtvp tpp vgn ph2e vss nswitch
xtvn tpn vgp ph2e vss nswitch

* INTEGRATING CAPACITORS
xcip vgn outp sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
xcin vgp outn sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72

* RESET
* Ci1 is held at its operating charge (REFN to VCM) rather than shorted, so the virtual grounds
* sit at their working level when the reset is released.
xrgp refn vgp rst vss nswitch
xrgn refn vgn rst vss nswitch
xrop vcm outp rst rstb vdda vss tgate
xron vcm outn rst rstb vdda vss tgate

* WIRE LOAD ESTIMATE
* MIM bottom plates carry about 4% of their capacitance to substrate.
cwbsp bsp vss 80f
cwbsn bsn vss 80f
cwbdp bdp vss 80f
cwbdn bdn vss 80f
cwtpp tpp vss 15f
cwtpn tpn vss 15f
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwop outp vss 180f
cwon outn vss 180f
.ends
