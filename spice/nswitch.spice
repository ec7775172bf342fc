.subckt nswitch a b g vss

* passes REFN and the virtual grounds near 0.45 V, 1.17 V of drive at ss_cold
xn a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
