.subckt ota2 inp inn outp outn vdda vss vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b rst rstb

* INPUT PAIR
* The pair has its own n-well on tail, which keeps its threshold low enough for the 0.45 V input common mode at ss_cold.
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=23 l=10 ad=6.67 as=6.67 pd=46.58 ps=46.58
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=1.35 ad=43.5 as=43.5 pd=300.58 ps=300.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=1.35 ad=43.5 as=43.5 pd=300.58 ps=300.58

* FOLDING SINKS
* The sink and control widths are trimmed from a quarter of ota1 against the narrow-width shift. The CMFB replica copies them.
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=20 ad=1.145 as=1.145 pd=8.48 ps=8.48
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=20 ad=1.145 as=1.145 pd=8.48 ps=8.48
xctlp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xctln foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78

* CASCODES
* The PMOS cascodes are lvt because standard devices would need vbpc below 0.1 V at ss_cold.
xncp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xncn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpcp outp vbpc srcp vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcn outn vbpc srcn vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SOURCES
xsrcp srcp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrcn srcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMMON-MODE FEEDBACK
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrp crtopp crbotp sky130_fd_pr__cap_mim_m3_1 w=3.536 l=3.536
xcrn crtopn crbotn sky130_fd_pr__cap_mim_m3_1 w=3.536 l=3.536

* CMFB REFERENCE
* A half-circuit replica with its control device closed through the cascodes gives the cmc level at which
* the sinks balance the sources. The preset and the refresh use it in place of vbn, so the outputs settle at
* vcm and the preset is the operating state at every corner (vbn left them 9 to 17 mV off).
* The replica tail is 11.2 um rather than 11.5 um because its drain sits lower than the pair's tail node,
* and the 0.3 um also takes up the refresh switch charge.
xrsrc rsrc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpc cmcref vbpc rsrc vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrnc cmcref vbnc rfold vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrtail rfold vbp vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=10 ad=3.248 as=3.248 pd=22.98 ps=22.98
xrsink rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=20 ad=1.145 as=1.145 pd=8.48 ps=8.48
xrctl rfold cmcref vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78

* REFRESH ON PH2, SHARE ON PH1
* The refresh capacitors are charged on ph2 and shared on ph1, so they stay off the outputs while the integrator integrates.
xs2vpn crbotp ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2vpp crbotp ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2vnn crbotn ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2vnp crbotn ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bpn crtopp ph2 cmcref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bpp crtopp ph2b cmcref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bnn crtopn ph2 cmcref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2bnp crtopn ph2b cmcref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1opn crbotp ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1opp crbotp ph1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1onn crbotn ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1onp crbotn ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1cpn crtopp ph1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1cpp crtopp ph1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1cnn crtopn ph1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1cnp crtopn ph1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PRESET
* Holds cmc at cmcref during rst. With the outputs held at vcm the capacitors then carry their operating charge.
xspren cmc rst cmcref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsprep cmc rstb cmcref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD ESTIMATE
cwoutp outp vss 10f
cwoutn outn vss 10f
cwfoldp foldp vss 5f
cwfoldn foldn vss 5f
cwtail tail vss 5f
cwcmc cmc vss 4f
cwcmcref cmcref vss 4f
.ends
