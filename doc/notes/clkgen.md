# Clock generator

The clock generator (spice/clkgen.spice) makes the two non-overlapping phases, their early versions, their complements and the comparator clock from CLK. Every gate is written out in 1.8 V devices with hvt PMOS.

| port | dir | description |
|---|---|---|
| clk | in | CLK pin, 256 kHz, high is phase 1 |
| run | in | from the sequencer, high while converting |
| ph1, ph1b | out | late phase 1 and its complement, 0.5 pF each |
| ph1e, ph1eb | out | early phase 1 and its complement, 0.3 pF each |
| ph2, ph2b | out | late phase 2 and its complement, 0.5 pF each |
| ph2e, ph2eb | out | early phase 2 and its complement, 0.3 pF each |
| cclk | out | comparator clock, high evaluates, 0.1 pF |
| vddd, vss | supply | |

## Operation

Each phase is requested by a NAND of its clock level, its enable and a non-overlap signal. The early output follows the request, and the late output is the OR of the request and a copy delayed by a slow inverter pair, so it rises with the early one and falls a few ns after it. The non-overlap signal is taken from the loaded late output of the other phase through two slow inverter pairs, so the gap includes the fall time of that output. Each true output and its complement are driven from the same node, the true side through a pass gate that matches the delay of the inverter on the complement side.

cclk rises when the early phase 1 ends and falls when the late phase 1 ends, a window about as long as the early-to-late delay (early_ns of the clkgen bench, schematic: 2.85 ns at ff_hot, 4.45 ns at tt, 8.65 ns at ss_cold). The comparators therefore fire while the integrator outputs are held, and are back in reset before the summing nodes are reset in phase 2 or move again in phase 1.

## Starting and stopping

run is sampled at the falling edge of CLK into the phase 1 enable, and that enable is passed on at the rising edge to the phase 2 enable. Each enable therefore changes only while its own clock level is low, so no phase is ever cut short. The first phase after run rises is a full phase 1 at the second rising edge, and the last one after run falls is a full phase 2. cclk is also gated by a delayed copy of the phase 2 enable, so it gives no runt pulse on the first clock. run also gates both enables directly, because the retiming flops have no reset and wake in any state. With run low every output is at rest from power-up on, and the block draws only leakage while CLK keeps running. If CLK stops while run is high, the phase that is high stays high.

## Results

| corner | gap_ns | early_ns | cpu_s |
|---|---|---|---|
| tt | 15.35 | 4.45 | 4.6 |
| ss_cold | 24.15 | 8.65 | 4.1 |
| ff_hot | 12.05 | 2.85 | 4.8 |

These are schematic figures from benches/clkgen.sp.
