# Comparator bench on the clock generator

The comp testbench used to clock the comparator with an ideal 50 ns pulse, and the offset testbench starts every decision from a cleared code latch. In the modulator the comparator sees the cclk window of the clock generator, a few ns long, and every decision starts from the code of the clock before, so any hysteresis from the branch of the capture flag that agrees with the stored code was never measured. The comp testbench now takes its clock from the clock generator and measures the trip point after each stored code.

## Testbench

- The clock generator is fed by a CLK source through 100 ohm with 2 ns edges, and cclk drives a second comparator as well, as in the modulator. Two fast clocks start the retiming flops, and the four decisions then come at falling CLK edges a modulator clock (3.906 us) apart, with clr released before the first.
- The summing-node model is the one of the earlier testbench: the top plates follow the source through a bench switch while CLK is low and float on 0.5 pF from before phase 1 until the next phase 2.
- A breakpoint source holds the steps below 0.04 ns from each CLK edge until 4 ns after cclk falls, because small inputs decide with the wrong sign in steps of 0.08 ns and more (comparator offset bench note).
- The first run decides +1 mV, -1 mV, +0.1 mV and -0.1 mV, so q moves at every decision. t_decide_ns is the longer of the two 1 mV decisions, from the rise of cclk until q crosses half the supply, and window_margin_ns is the cclk high time minus the decision time for 0.1 mV, the smaller of the two signs. A q that does not move leaves a decision time of about 1 s.
- Each later run stores +1 with +10 mV and tests the next decision, then stores 0 with -10 mV and tests the one after, so both trip points are halved together. They are bracketed at -1 and +1 mV and halved 9 times, which leaves 3.9 uV, and hysteresis_mv is the trip point after +1 minus the trip point after 0. It is printed only when both ends of the bracket decide correctly and every storing decision set its code.

## Results

Runs are `signoff sim signoff/cadtrilevel.toml comp --corner C` on the schematic.

| corner | t_decide_ns | window_ns | window_margin_ns | trip after +1 (uV) | trip after 0 (uV) | hysteresis_mv | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 1.56 | 4.28 | 2.67 | +1.95 | -1.95 | 0.0039 | 95 |
| ss_cold | 2.94 | 9.10 | 5.76 | +1.95 | -1.95 | 0.0039 | 98 |
| ff_hot | 1.33 | 2.69 | 1.30 | +1.95 | -1.95 | 0.0039 | 86 |

The decision times are close to the 1.61, 2.99 and 1.36 ns of the ideal clock at tt, ss_cold and ff_hot (comp note). The hysteresis is one step of the bisection at every corner, so the agreeing branch of the capture flag does not hold a stored code against an input of 4 uV or more. Both searches end one step either side of zero because an input of exactly zero decided 0 after a stored +1 and +1 after a stored 0, so the sign of the 3.9 uV carries no meaning. The window margin stands as a figure only, because the window is still the short one.

## Steps in the storing decisions

A first version took ordinary steps through the two storing decisions. At ff_hot one of its runs left a stored +1 in place against -10 mV, and the same runs with the short steps through every decision stored both codes correctly. We take it as one more decision that moved with the step history, as latches of a few fF do when the simulator crosses an edge in one long step (note Code latch flips), and every decision of the testbench now takes the short steps.

## Cost

The testbench took about 6 CPU s a corner with the ideal clock and now takes 86 to 98 s. The clock generator and the second comparator make every time point several times as costly as in the comparator offset testbench, and the eleven runs of the trip-point search take most of the time. The block characterisation for the loop model needs the same trip points at every corner within its own budget, so it drives a lone comparator with the cclk pulse that the clock generator deck records at that corner (two comparators on cclk, short steps through the edge), reduced to its corners within 2 mV. It found the same trip points, +1.95 and -1.95 uV, at the three corners in 8.5 to 12.9 CPU s.
