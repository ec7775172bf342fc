ota2 reaches a GBW of 4.2 MHz into 1 pF at tt, short of the 5 MHz target. At a quarter of the ota1 current each input device carries 1.44 uA, and even at the weak-inversion limit of gm/Id its gm cannot reach 5 MHz into 1 pF with the CMFB and junction load added. This is not fixed, and the integrating loop still crosses at 1.4 MHz with 88 degrees of margin.
