.subckt integ2 inp inn outp outn vgp vgn refn vcm vdda vss
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb

* Cs2 = 0.25 pF and Ci2 = 0.5 pF per side give k2 = 0.5 (python -m cadtrilevel.ntf).
* x1 is sampled in phase 1 and moved in phase 2, so the integrator delays.

* OTA
xota vgp vgn outp outn vdda vss vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b rst rstb ota2

* INPUT SAMPLING
xcsp tpp bsp sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsinp inp bsp ph1 ph1b vdda vss tgate_small
xscmp vcm bsp ph2 ph2b vdda vss tgate_small
xcsn tpn bsn sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsinn inn bsn ph1 ph1b vdda vss tgate_small
xscmn vcm bsn ph2 ph2b vdda vss tgate_small

* TOP PLATES
xtrp refn tpp ph1e vss nswitch
xtrn refn tpn ph1e vss nswitch
xtvp tpp vgn ph2e vss nswitch
xtvn tpn vgp ph2e vss nswitch

* INTEGRATING CAPACITORS
xcip vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcin vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* RESET
xrgp refn vgp rst vss nswitch
xrgn refn vgn rst vss nswitch
xrop vcm outp rst rstb vdda vss tgate_small
xron vcm outn rst rstb vdda vss tgate_small

* WIRE LOAD ESTIMATE
cwbsp bsp vss 10f
cwbsn bsn vss 10f
cwtpp tpp vss 10f
cwtpn tpn vss 10f
cwvgp vgp vss 15f
cwvgn vgn vss 15f
cwop outp vss 60f
cwon outn vss 60f
.ends
