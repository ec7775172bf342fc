The first transistor runs of the synthesised sequencer dropped RST one clock early or never raised RUN, depending on corner and on ngspice's truncation tolerance, and inside the whole macro the ff_hot run dropped RST one clock early even with `trtol=1`. One simulator step covered the clock edge and the launching flop's output together, so the capturing flop took the new value, and the slow 2 ns pin edge reached the five flops at different thresholds. The synthesis script now puts one clock buffer ahead of every flop, and the top-level benches draw CLK as 0.1 ns pieces for 3 ns from each edge (benches/clock_pwl.py), which keeps the steps short while the flops switch. A run of the sequencer alone at ff_hot with 20 ps steps confirmed the RTL timing, and all three corners now give it inside the macro.
