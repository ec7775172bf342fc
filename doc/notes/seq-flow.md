# Sequencer through the stock flow

The sequencer (rtl/seq.sv) is placed and routed by the stock OpenROAD flow on the sky130hd platform. `make flow` runs flow/run_flow.sh, which calls the flow's own Makefile with flow/config.mk into build/flow, then the platform's KLayout DRC. Nothing of the flow is copied into the repository. The bench benches/flow_bench.py runs the same script on at most two cores and reads its figures from the flow's reports.

## Settings

| setting | value | why |
|---|---|---|
| front end | read_slang | the RTL is SystemVerilog |
| CORNERS | slow fast | timing repair and reports at both |
| slow library | ss_n40C_1v60 | the nearest to ss_cold (1.62 V, -40 C) |
| fast library | ff_n40C_1v95 | sky130 cells are fastest cold, so hold binds there |
| derate | 0.95 early, 1.05 late | in flow/seq.sdc, kept by the flow's SDC at every step |
| HOLD_SLACK_MARGIN | 0.15 ns | |
| die, core | 50 by 50 um, 39 by 39 um | one met4 and one met5 strap of the stock grid fit |
| OR_SEED | 1 | |

The clock is CLK at 3906.25 ns with a 2 ns transition. The outputs carry an output delay of 10% of the period and a 20 fF load.

ENABLE is a false path. It reaches only the clear and preset pins, and its release needs no recovery or removal bound: the first flop (armed) takes a constant 1 and run samples it half a period later, while every other register already holds its reset value at its D pin as long as run is low. A set_input_delay would instead time the release as if it were synchronous to CLK, which it is not.

The flow's last step (flow/report.tcl, run as POST_FINAL_REPORT_TCL on the routed design with its extracted parasitics) writes the worst setup and hold slack of each corner to 6_corners.rpt. The bench takes the worst of the two corners, the last routing DRC count and the last antenna net count from the route log, checks the DRC count against the router's report, and checks that the final SDC still holds both derates.

## Results

Flow bench on the committed flow (about 60 s of wall time and 81 CPU s on 2 cores):

| figure | value | corner |
|---|---|---|
| worst setup slack | 1951.93 ns | slow (armed to run, half a period) |
| worst hold slack | 0.253 ns | fast |
| routing DRC violations | 0 | |
| antenna violations | 0 | |
| KLayout DRC violations (platform deck) | 0 | |

The routed design holds 17 cells besides taps and fill: the five flops, three gates, a tie cell, a clock tree of three clkbuf_8 and a load cell, and a clkdlybuf4s15_1 on ENABLE and on each output, where hold repair turned the port buffers into delay cells.

## Routed netlist in the wake bench

`make seq-routed` turns the routed netlist (6_final.v, which the flow writes without tap, fill and decap cells) into build/spice/seq_routed.spice with the ports of build/spice/seq.spice and the kit's cell SPICE. It holds no wiring parasitics. We ran the wake bench once at tt and once at ff_hot with each netlist (integ1 extracted, every other cell from its schematic), with ENABLE at the default phase and at 0.48 and 0.52 of the period:

| netlist | corner | ready_us | settle_margin_us | READY after ENABLE, finer |
|---|---|---|---|---|
| synthesised | tt | 17.501 | 7.834 to 11.74 | 17500.690 ns |
| routed | tt | 17.501 | 7.834 to 11.74 | 17500.676 ns |
| synthesised | ff_hot | 17.5 | 7.834 to 11.74 | 17500.464 ns |
| routed | ff_hot | 17.501 | 7.834 to 11.74 | 17500.547 ns |

The two netlists agree to 0.2 ns at every phase, because READY is set by the clock count and not by the gate delays. Each set of three runs took 76 to 100 CPU s (cpu_s of the deck).

## Testbench around the model

tests/seq_model_tb.sv connects the sequencer's run and rst to the loop model and checks READY against the model's settled output, at the eight ENABLE phases and three pulse widths of the reset test and with CLK stopped. Its first version passed the planted READY fault. With the model's default wake parameters settled rises 4.1 us after ENABLE, while the reset is still held, so a READY that follows run was never caught. The testbench now also requires rst to be low whenever READY is high, and the planted fault gives 27 failures in it and 27 in the reset test (`signoff sim` of the seq bench with the fault patch applied).
