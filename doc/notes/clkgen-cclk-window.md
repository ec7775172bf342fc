The first top-level runs at tt set DP and DN together in 2 to 6 of about 300 clocks. cclk stayed high through phase 2, so the comparators were still in evaluation when the summing nodes were reset to VCM and when they moved again at the start of phase 1, and those steps flipped one of them after its decision. cclk is now high only between the fall of the early and the late phase 1, which leaves about 2.9 ns at ff_hot (schematic, clkgen and comp benches) for a decision of 0.7 ns, and the comparators are reset before either summing node moves.
