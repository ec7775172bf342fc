# Lost clock period

The transistor record at ss_cold with the tone at 180° (`make spectrum` on the working tree after commit 77e3787, integ1 extracted) lost the whole clock period that starts at the CLK rise at 3.9810 ms. Neither phase 1, phase 2 nor the comparator clock came, so the summing nodes did not move for that period. The other seven records of that run kept every phase.

The saved clock generator nodes show the cause. The simulator took one step of 0.85 ns from the CLK breakpoint at 3.98096875 ms, and in that step en1g, the phase 1 enable of the clock generator, fell from 1.62 V to 0.02 V while run was high and neither internal clock had moved yet. The slave latch of the retiming flop had jumped to its other state inside one step. The flop took the right value again at the next CLK fall, and the phase 2 enable copied the wrong one at the same rising edge, so one whole period was lost. A gate of the clock generator cannot slew 1.6 V in 0.85 ns with its inputs at rest, so this is an integration error at a clock edge and not a race of the circuit.

Normally the first step after the CLK breakpoint is 0.05 ns, and the corners of the edge 0.5, 1, 1.5 and 2 ns later are all breakpoints. In all eight records of that run, ngspice dropped the corners that follow the wrap of the repeating CLK PWL in 514 to 522 of 2134 rising edges, and the first step after the edge then reached 6 to 13.6 ns. The corners of the falling edge, which lie inside the pattern, were kept at every edge.

The rising edge now starts 10 ns into the pattern, and the pattern's delay is 10 ns shorter, so CLK is unchanged in time. A power run at tt (`signoff sim signoff/cadtrilevel.toml power --corner tt`) then kept every corner of all 22 rising edges, where the same deck before the change dropped them at 2 edges. Every top-level bench counts one phase 1, one phase 2 and one comparator clock in each period and fails a run that misses one.

The eight records run again with the moved edge (circuits and decks of commit 45ceafc) kept every corner of every rising edge and every clock period, and took 7% more time points. At tt the in-band noise over the four records fell from 83.84 dB, 6.4 dB below the model, to 88.03 dB against the model's 90.22 dB, inside the model's spread, so most of the earlier tt excess was the same integration error. The tt record at 0° run again with short steps through every comparator decision agrees with the model within 0.27 dB (note Decisions in the tt spectrum record).
