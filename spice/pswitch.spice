.subckt pswitch a b gb vdd

* passes REFP at 1.35 V
xp a gb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
