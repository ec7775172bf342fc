.subckt ota1 inp inn outp outn vdda vss vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b rst rstb

* Every device but the input pair is written as its drawn fingers, so the schematic sees the same
* narrow-width shift as the layout. The CMFB replica below is trimmed to those fingers.

* INPUT PAIR
* The pair has its own n-well on tail, which keeps its threshold low enough for the 0.45 V input common mode at ss_cold.
xtaila tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=23 l=10 ad=6.67 as=6.67 pd=46.58 ps=46.58
xtailb tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=23 l=10 ad=6.67 as=6.67 pd=46.58 ps=46.58
xtailc tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=23 l=10 ad=6.67 as=6.67 pd=46.58 ps=46.58
xtaild tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=23 l=10 ad=6.67 as=6.67 pd=46.58 ps=46.58
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1.35 ad=174 as=174 pd=1200.58 ps=1200.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1.35 ad=174 as=174 pd=1200.58 ps=1200.58

* FOLDING SINKS
* The control devices carry a quarter of the sink current at half the length. Their small gate keeps the CMFB capacitive divider near one half.
xsinkpa foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.75 l=20 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xsinkpb foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.75 l=20 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xsinkna foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.75 l=20 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xsinknb foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.75 l=20 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xctlpa foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=10 ad=0.464 as=0.464 pd=3.78 ps=3.78
xctlpb foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=10 ad=0.464 as=0.464 pd=3.78 ps=3.78
xctlna foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=10 ad=0.464 as=0.464 pd=3.78 ps=3.78
xctlnb foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=10 ad=0.464 as=0.464 pd=3.78 ps=3.78

* CASCODES
* The PMOS cascodes are lvt because standard devices would need vbpc below 0.1 V at ss_cold.
xncpa outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xncpb outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xncna outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xncnb outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcpa outp vbpc srcp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcpb outp vbpc srcp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcna outn vbpc srcn vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcnb outn vbpc srcn vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SOURCES
xsrcpa srcp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrcpb srcp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrcna srcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrcnb srcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COMMON-MODE FEEDBACK
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrp crtopp crbotp sky130_fd_pr__cap_mim_m3_1 w=7.071 l=7.071
xcrn crtopn crbotn sky130_fd_pr__cap_mim_m3_1 w=7.071 l=7.071

* CMFB REFERENCE
* A half-circuit replica with its control device closed through the cascodes gives the cmc level at which
* the sinks balance the sources. The preset and the refresh use it in place of vbn, which left the output
* common mode 15 to 21 mV above vcm. Each replica device copies one drawn finger, so the 1.6 um control and
* 7.75 um sink fingers see the same narrow-width shift. A quarter-width copy trimmed at tt was still 16 to
* 28 mV apart between ss_cold and ff_hot.
* The tail is 22.87 um rather than 23 um, which sets cmcref a few mV above the DC balance point to take up the
* charge of the release and refresh switches: x1 then steps by at most 4.1 mV from vcm, where rst holds it, at
* the reset release at every corner and crossing (wake bench with short steps). 23.2 um, trimmed with the
* 0.5 pF units, left 9.4 mV at ss_cold with the 1.5 pF units (note Wake: the common-mode step at the reset release).
xrsrc rsrc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpc cmcref vbpc rsrc vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrnc cmcref vbnc rfold vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrtail rfold vbp vdda vdda sky130_fd_pr__pfet_01v8 w=22.87 l=10 ad=6.632 as=6.632 pd=46.32 ps=46.32
xrsink rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=7.75 l=20 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
xrctl rfold cmcref vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=10 ad=0.464 as=0.464 pd=3.78 ps=3.78

* REFRESH ON PH2, SHARE ON PH1
* The refresh capacitors are charged on ph2 and shared on ph1, so they stay off the outputs while the integrator integrates.
xs2vpn crbotp ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2vpp crbotp ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2vnn crbotn ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2vnp crbotn ph2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bpn crtopp ph2 cmcref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bpp crtopp ph2b cmcref vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bnn crtopn ph2 cmcref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bnp crtopn ph2b cmcref vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1opn crbotp ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1opp crbotp ph1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1onn crbotn ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1onp crbotn ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1cpn crtopp ph1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1cpp crtopp ph1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1cnn crtopn ph1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1cnp crtopn ph1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRESET
* Holds cmc at cmcref during rst. With the outputs held at vcm the capacitors then carry their operating charge.
xspren cmc rst cmcref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsprep cmc rstb cmcref vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
