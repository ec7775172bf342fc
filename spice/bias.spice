.subckt bias ibias en vdda vss vbp vbpc vbnc vbn

* ENABLE COMPLEMENT
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE DIODE
* The series switch is lvt so that it passes 5 uA at ss_cold with its source at vbn. Its 2 um length keeps the pin leakage small in power-down.
xpin ibias en vbn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR TAIL AND SOURCES
xmvbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdvbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS CASCODE
xmvbnc vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdvbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* PMOS CASCODE
xmvbpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvbpc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=6.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CLAMPS
xoffvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvbnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvbp vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvbpc vbpc en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD ESTIMATE
cwvbn vbn vss 20f
cwvbp vbp vss 20f
cwvbnc vbnc vss 20f
cwvbpc vbpc vss 20f
cwenb enb vss 5f
.ends
