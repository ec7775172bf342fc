.subckt tgate a b g gb vdd vss

* 2.95 kohm worst at 0.9 V, ss_cold 1.62 V. With the 6 pF of Cs1 that is a time constant of 18 ns,
* about 100 of them in a 1.9 us phase.
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
