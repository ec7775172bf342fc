The first comp bench decided out_b low for both the +1 mV and the -1 mV input at every corner. The set side of the SR latch loaded out_a with an AOI gate while out_b saw a smaller NAND input, and that imbalance was a systematic offset far above 1 mV. Both latch outputs now drive identical inverters ahead of a NOR latch, and the same bench gives `sign_ok = 1` with 0.64 ns at tt.
