The first extracted run of the ota1 bench on integ1 gave 64.3 dB at tt, and ngspice found its operating point only through the transient fallback. Each dummy MIM unit had its two plates shorted to each other and nothing else, which left 40 nodes held only by capacitors. The dummies are now tied to vss through a met3 bar around the array, and `signoff run signoff/integ1.toml` gives 74.17 dB at tt (extracted) with a normal operating point.
