# Wake-up sequencer

The sequencer (rtl/seq.sv) starts the clock generator, holds both integrators in reset while the bias settles and then raises READY. It is synthesised to sky130_fd_sc_hd and simulated as transistors like every other block.

| port | dir | description |
|---|---|---|
| clk | in | CLK pin, 256 kHz |
| enable | in | ENABLE pin, asynchronous, low is power-down |
| run | out | clock generator enable |
| rst | out | integrator and comparator reset, high in power-down |
| ready | out | READY pin |
| vddd, vss | supply | in the transistor netlist only |

## Operation

ENABLE low clears every flop at once, with or without a clock, so RUN and READY are low and RST is high. When ENABLE rises, the first synchroniser flop sets on the next falling edge of CLK (its D is tied high) and RUN follows on the next rising edge. RST falls two periods after RUN rises and READY rises one period after that. Every output is taken straight from a flop.

| event | delay |
|---|---|
| ENABLE rises to RUN rises | 0.5 to 1.5 periods (2.0 to 5.9 us) |
| RUN rises to RST falls | 2 periods (7.8 us) |
| RST falls to READY rises | 1 period (3.9 us) |
| ENABLE rises to READY rises | 4.5 periods at most (17.6 us) |

RUN rises on a rising edge, so the clock generator starts at the beginning of phase 1, and the reset is released at the start of phase 1 as well. The first phase 2 after the release is therefore a full integration, and READY rises once it is complete. A low pulse of ENABLE of any length restarts the whole sequence.

## Implementation

We synthesise with Yosys (`make seq`) and map to the tt Liberty, keeping the lpflow and probe cells out of abc. The script redeclares each used cell from its `.subckt` line in the kit SPICE, connects VPWR and VPB to vddd and VGND and VNB to vss, and writes build/spice/seq.spice with write_spice. The subcircuits of the used cells are copied to build/spice/seq_cells.spice. The tie-high for the synchroniser comes from a conb cell rather than a direct rail connection.

| cell | count | function |
|---|---|---|
| dfrtn_1 | 1 | first synchroniser flop, falling edge |
| dfrtp_1 | 3 | RUN, settle count, READY |
| dfstp_1 | 1 | RST, set by ENABLE low |
| conb_1, clkinv_1, or2_0, a21boi_0 | 4 | tie-high and next-state logic |
| clkbuf_1 | 1 | one clock buffer ahead of every flop |

## Verification

The Icarus testbench (tests/seq_tb.sv, `make seq-sim`) checks the sequence, the exact edge of each output, low pulses of ENABLE of 0.1, 1 and 3.5 us at eight clock phases, and ENABLE low with CLK stopped at either level. It also checks that no output is unknown after reset. It ends with a line `N passed, N failed`.

Decks of the transistor netlist must keep short steps across each CLK edge (see seq-clock-steps.md). With CLK and ENABLE fed through 100 ohm with 2 ns edges and 20 fF on each output, the three corners agree within 1 ns.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| ENABLE rises (us) | 5.301 | 5.301 | 5.301 |
| RUN rises (us) | 8.814 | 8.814 | 8.814 |
| RST falls (us) | 16.626 | 16.627 | 16.626 |
| READY rises (us) | 20.533 | 20.533 | 20.533 |
| 1 us low pulse, outputs reset after ENABLE falls (ns) | 0.7 | 1.5 | 0.4 |
| READY rises after the pulse (us from ENABLE rising) | 14.19 | 14.19 | 14.19 |
| CLK stopped high, outputs reset after ENABLE falls (ns) | 0.8 | 1.4 | 0.5 |
