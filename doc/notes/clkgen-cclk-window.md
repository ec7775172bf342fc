The first top-level runs at tt set DP and DN together in 2 to 6 of about 300 clocks. cclk stayed high through phase 2, so the comparators were still in evaluation when the summing nodes were reset to VCM and when they moved again at the start of phase 1, and those steps flipped one of them after its decision. cclk now rises when the early phase 1 falls and falls after a delay of its own, while the late phase 1 is held for twice that delay, so the comparators are back in reset before the summing bottom plates open. In 100 us runs (schematic) the window is 2.2 ns at ff_hot, 3.5 ns at tt and 7.9 ns at ss_cold, and the late phase 1 falls 1.5 to 5.5 ns after it closes.

A first version of this window took the start of phase 1 through an inverter and a second gate, lost the race against the window signal and made a runt evaluation at every phase 1, which flipped both code latches now and then. The start of phase 1 now enters the last gate directly.
