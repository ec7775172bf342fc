The dc bench at ss_cold with -0.5 FS found DP and DN both high in 2 of 289 clocks (schematic, full signoff run), so the windowed mean was not measured. In those clocks one comparator decided about 4 ns later than usual and the other kept the code of the clock before, which points at the SR latch failing to flip within the short evaluation window at -40 C, where its hvt PMOS devices are slowest. The DAC driver treats both high as code 0, so the loop stays safe, but the row stands in signoff/pending until the latch flips within the window at every corner.
