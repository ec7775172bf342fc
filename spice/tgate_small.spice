.subckt tgate_small a b g gb vdd vss

* summing, CMFB and second-integrator capacitors of 0.5 pF or less
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
