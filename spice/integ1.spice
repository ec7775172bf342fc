.subckt integ1 inp inn outp outn vgp vgn sp spb sn snb sz szb refp refn vcm vdda vss
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb

* Cs1 = Cd1 = 6 pF and Ci1 = 12 pF per side give k1 = 0.5 (python -m cadtrilevel.ntf).
* Each is built from 1.5 pF units of 27.39 um square, four for Cs1 and Cd1 and eight for Ci1,
* so the ratios hold exactly in the common-centroid array. The units are three times the first
* 0.5 pF, which cut the kT/C noise of Cs1 and Cd1 by three and ota1's sampled thermal noise by two.
* The INP-side capacitors feed vgn, whose Ci1 runs to outp, so x1 = outp - outn moves by k1 (u - v).

* OTA
xota vgp vgn outp outn vdda vss vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b rst rstb ota1

* INPUT SAMPLING, POSITIVE SIDE
xcsp1 tpp bsp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcsp2 tpp bsp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcsp3 tpp bsp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcsp4 tpp bsp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xsinp inp bsp ph1 ph1b vdda vss tgate
xscmp vcm bsp ph2 ph2b vdda vss tgate

* INPUT SAMPLING, NEGATIVE SIDE
xcsn1 tpn bsn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcsn2 tpn bsn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcsn3 tpn bsn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcsn4 tpn bsn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xsinn inn bsn ph1 ph1b vdda vss tgate
xscmn vcm bsn ph2 ph2b vdda vss tgate

* TRI-LEVEL DAC, POSITIVE SIDE
* Code +1 takes this plate to REFP and the other to REFN, -1 the reverse, 0 leaves both at VCM.
xcdp1 tpp bdp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcdp2 tpp bdp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcdp3 tpp bdp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcdp4 tpp bdp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xdzp vcm bdp sz szb vdda vss tgate
xdpp refp bdp spb vdda pswitch
xdnp refn bdp sn vss nswitch

* TRI-LEVEL DAC, NEGATIVE SIDE
xcdn1 tpn bdn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcdn2 tpn bdn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcdn3 tpn bdn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcdn4 tpn bdn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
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
xcip1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcip2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcip3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcip4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcip5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcip6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcip7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcip8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcin8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39

* RESET
* Ci1 is held at its operating charge (REFN to VCM) rather than shorted, so the virtual grounds
* sit at their working level when the reset is released.
xrgp refn vgp rst vss nswitch
xrgn refn vgn rst vss nswitch
xrop vcm outp rst rstb vdda vss tgate
xron vcm outn rst rstb vdda vss tgate

.ends
