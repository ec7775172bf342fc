# Comparator

The comparator (spice/comp.spice) is a StrongARM latch with lvt NMOS inputs, followed by two inverter stages on each side and a code latch that holds q through the reset half of the clock.

| port | dir | description |
|---|---|---|
| inp, inn | in | summing-node top plates, 0.9 V common mode (0.65 to 1.15 V) |
| clk | in | cclk from the clock generator, high evaluates, a few ns wide |
| clr | in | high forces q low and holds it |
| q | out | 1 when inp was above inn at the last rising edge of clk, 50 fF |
| vdda, vss | supply | |

## Operation

While clk is low the four internal nodes of the latch are precharged to vdda and the stacked tail is off, so no current flows. When clk rises the input pair discharges its two drains at rates set by the input difference, and the cross-coupled pair regenerates. The losing side of the latch pulls one of the two inverter chains, which writes the code latch high or low. The second inverter on each side keeps the state of the code latch from loading the StrongARM outputs unequally. The code latch is a storage node of 50 fF written by strong devices and held by a keeper of 2 to 4 uA, so that no simulator step can flip it once the writers are off (note Code latch flips). clr cuts the set writer and pulls the node low, so it overrides a decision taken while the integrators are still held in reset. The StrongARM runs on a copy of clk two gates late, and the writers are gated by clk itself, so the latch stops listening before the StrongARM starts its reset (note on the comparator reset edge).

The StrongARM devices are standard-threshold PMOS because they have no drain voltage across them while clk is low. The PMOS devices of the inverters, the code latch and the output buffer are hvt to keep the idle leakage low.

## Results

| corner | t_decide_ns at 0.9 V | at 0.65 V | at 1.15 V | cpu_s |
|---|---|---|---|---|
| tt | 0.89 | 1.70 | 0.79 | 6.2 |
| ss_cold | 1.49 | 3.55 | 1.29 | 6.1 |
| ff_hot | 0.74 | 1.29 | 0.60 | 6.4 |

These figures were taken before the clock delay was added. With it, the comp bench gave t_decide_ns of 1.15 at tt, 1.87 at ss_cold and 0.96 at ff_hot, and with the charge-held code latch and its capture flag it gives 1.61, 2.99 and 1.36 (schematic, signoff sim). The other columns were not run again.

Every case gives `sign_ok = 1` for +1 mV followed by -1 mV. The supply current with clk low is 0.8 nA at ff_hot. These are schematic figures. The offset over mismatch is given in the comparator offset record, and the testbench that measures it in the note Comparator offset bench.
