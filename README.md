# cadtrilevel

cadtrilevel is a second-order switched-capacitor delta-sigma modulator macro for the sensor input of a SKY130 microcontroller, built on the kit's 1.8 V devices. It turns a differential input of up to ±0.9 V (set by the bench reference, REFP − REFN) into a three-level bitstream at 256 kHz, for a 1 kHz band at an oversampling ratio of 128. It wakes from a leakage-only power-down in under 20 us, converts for a few milliseconds and powers down again.

The loop is a feedforward (CIFF) structure with two delaying integrators and a tri-level quantizer. The DAC of the first integrator is one capacitor pair per side, driven to +Vref, zero or −Vref. The two non-zero levels use the same pair with opposite signs, so in fully differential form the DAC is linear without element matching, and the tri-level step gains 6 dB over a single bit.

```
            +---------+  x1  +---------+  x2
 INP/INN -->| integ1  |----->| integ2  |-----+
    |       | ota1,   |  |   | ota2    |     |
    |       | Cs1 Cd1 |  |   +---------+     |
    |       | Ci1     |  |                   v
    |       +---------+  +-------------> +-------+   +------+
    |            ^                       | ffsum |-->| comp |--> DP
    +----------------------------------->|  x2   |-->| comp |--> DN
                 |                       +-------+   +------+
                 |   +--------+                          |
                 +---| dacdrv |<-------------------------+
                     +--------+
   CLK --> clkgen (phases)     ENABLE --> seq (RUN, RST, READY), bias
```

## Blocks

| cell | file | contents |
|---|---|---|
| cadtrilevel | spice/cadtrilevel.spice | top level, wiring only |
| integ1 | spice/integ1.spice, scripts/integ1_layout.py | ota1, Cs1 = Cd1 = 6 pF, Ci1 = 12 pF per side as 1.5 pF MIM units, bottom-plate sampling, tri-level DAC switches, reset; drawn as one leaf cell |
| integ2 | spice/integ2.spice | ota2, Cs2 = 0.25 pF, Ci2 = 0.5 pF per side, reset |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | folded cascode, PMOS lvt input pair near 0.45 V, switched-capacitor CMFB preset and refreshed from a replica of the half-circuit |
| bias | spice/bias.spice | IBIAS diode behind a series switch, bias voltages, power-down clamps |
| ffsum | spice/ffsum.spice | passive summing array, weights 1 : 1.56 : 0.92 : 0.5 (u, x1, x2, threshold) |
| comp | spice/comp.spice | StrongARM comparator with a charge-held code latch, cleared in reset |
| dacdrv | spice/dacdrv.spice | REFP, REFN or VCM select for the Cd1 bottom plates, DP and DN interlocked |
| clkgen | spice/clkgen.spice | non-overlapping phases, early phases, comparator clock |
| rstdrv | spice/rstdrv.spice | reset and its complement for the switch gates, released a few ns into phase 1 |
| tgate, tgate_small, nswitch, pswitch | spice/*.spice | switches (lvt transmission gates on every mid-rail node) |
| seq | rtl/seq.sv, flow/ | wake-up sequencer, placed and routed by the stock OpenROAD flow on sky130hd; the top-level benches simulate the routed netlist as the kit's transistors |
| dec | rtl/dec.sv, flow/ | sinc3 decimator (three integrators at CLK, three combs at CLK/R, 26-bit wrapping registers, no multiplier), R = 32 to 256; placed and routed by the same flow as seq. It reads DP and DN and feeds nothing back, so it runs in Icarus on recorded bitstreams and not in the ngspice decks (note Sinc3 decimator) |
| model | rtl/model/cadtrilevel_model.sv | real-number model of the loop for Verilator and Icarus, with its parameters from block runs at each corner |

The model steps the charge equations of both integrators as half circuits once per clock: capacitors as drawn with their MIM mismatch, OTA gain as a function of the output voltage, settling with a slew limit, the summing arrays, comparator offsets and hysteresis, the first integrator's offset, and kT/C and OTA noise as seeded Gaussian sequences whose power is an estimate from .noise. Its parameters come from `python -m cadtrilevel.blocks`, which simulates the blocks through the same netlist and corner as the bench that calls it (doc/notes/model.md).

The coefficients come from `make ntf` (python/cadtrilevel/ntf.py): a maximally flat NTF with both zeros at DC and an out-of-band gain of 1.5 gives a1 = 0.781 and a2 = 0.229, so with k1 = k2 = 0.5 the summing weights are 1 : 1.562 : 0.915 : 0.5. Its known-answer test turns (1 − z⁻¹)² into a1 = 2 and a2 = 1 exactly. Block notes and design failures are in doc/notes/, and the review of the plan in doc/design_review.rst.

## Ports

| port | dir | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V analog and logic supplies, one ground |
| INP, INN | in | differential input, common mode 0.9 V, ±0.45 V per side at full scale |
| REFP, REFN, VCM | in | bench reference, 1.35, 0.45 and 0.9 V |
| IBIAS | in | 5 uA into the pin, gated with ENABLE by its source |
| CLK | in | 256 kHz, 50% duty, VDDD levels |
| ENABLE | in | asynchronous, low is power-down, low while the supplies rise |
| READY | out | high once the integrators have settled |
| DP, DN | out | tri-level code: DP = +1, DN = −1, neither = 0 |

The decimator, dec, is a separate logic cell clocked by CLK and reset by READY.

| port | dir | description |
|---|---|---|
| OSR[1:0] | in | decimation ratio R = 32, 64, 128, 256; static while READY |
| WORD[23:0] | out | two's complement, saturating; −0.9 V differential reads −2²³ and +0.9 V reads 2²³ − 1 in every mode |
| VALID | out | high for one CLK period with each new word |
| SETTLED | out | high from the third word after READY |

## Results

Figures from the clean-clone CI run of commit 37da587 (`signoff run signoff/cadtrilevel.toml`), with integ1's 1.5 pF units (Cs1 = Cd1 = 6 pF, Ci1 = 12 pF), at the tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C) corners. Every bench that holds integ1 simulates its extracted netlist (capacitance), and every other cell is simulated from its schematic; the sequencer is the routed netlist of the stock flow. Model rows run the real-number model on parameters from block runs at the same corner, with the noise estimated from .noise and held at its kT/C floor. The SNDR is the worst of 64 seeds at each of three offsets of the first integrator (its systematic value and ±6 mV), 192 runs a corner. Worst means worst over the corners that the row covers. doc/datasheet.rst gives every corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| SNDR, -3 dBFS 1 kHz, DC to 1 kHz, model (sndr) | 84 dB at least | 85.02 dB | ff_hot | met (stretch 88 dB missed) |
| the same SNDR with 2 dB of margin (project row sndr_margin) | 86 dB at least | 85.02 dB | ff_hot (85.18 at tt) | missed (pending) |
| windowed DC mean error at ±0.5 FS, worst window start (dc_mean) | ±0.5% FS | 0.0121% FS | ff_hot +0.5 FS | met |
| model minus transistors, windowed DC mean (model_agreement) | ±0.2% FS | 0.0040% FS | tt +0.5 FS and ff_hot +0.5 FS | met |
| sine amplitude error, -3 dBFS 1 kHz, tt (function_typ) | ±0.5% FS | -0.0079% FS | tt | met |
| sine amplitude error, every corner (function) | ±0.5% FS | -0.0079% FS | tt | met |
| first integrator offset, \|mean\| + 3 sigma, 30 samples (offset) | 6 mV | 4.32 mV | tt | met (stretch 3 mV missed) |
| ota1 DC gain, extracted (ota1_gain) | 66 dB at least | 71.4 dB | ff_hot | met |
| ota1 DC gain over VCM ± 0.25 V per side (project row) | 66 dB at least | 69.7 dB | ff_hot | met |
| ota1 / ota2 phase margin | 60° at least | 88.6° / 87.4° | ff_hot | met |
| ota1 / ota2 CM loop phase margin | 45° at least | 89.3° / 88.6° | ff_hot / ss_cold | met |
| ENABLE to READY and settled (wake) | 20 us | 17.5 us | every corner | met |
| VDDA current in power-down (pd_current) | 500 nA | 1.65 nA | ff_hot | met |
| active power (active_power) | 300 uW | 87.6 uW | tt | met |
| sequencer testbench failures / unknown outputs | 0 | 0 / 0 | Icarus, RTL and model | met |
| sequencer and decimator setup / hold slack, 5% derate (flow) | 0 ns at least | 387.3 / 0.253 ns | dec slow / seq fast | met |
| decimator testbench failures / unknown outputs (project rows) | 0 | 0 / 0 | Icarus, model and transistor bitstreams | met |
| words' SNDR at R = 32 against the bitstream's, model (project row) | 0.5 dB at most | 0.72 dB | ss_cold | missed (pending) |
| words' noise / mean error at R = 128, DC at 0 and ±0.5 FS, model (project rows) | 28 uV / ±0.5% FS | 12.8 uV / 0.0043% FS | ss_cold / ff_hot | met |
| routing DRC and antenna violations (flow) | 0 | 0 | stock flow | met |
| switch on-resistance, Cs1, Cd1 and Ci1 paths (project row) | 5 kohm | 3.35 kohm | ss_cold | met |
| x1 step error for codes 0, +1, -1 (project row) | 1% FS | 0.032% FS | ss_cold | met |
| READY minus settled (project row) | 0 us at least | 7.8 us | every corner, ENABLE at 0.48 | met |
| comparator offset, \|mean\| + 3 sigma, 30 samples (project row) | 15 mV | 19.0 mV | tt | missed (pending) |
| comparator decision for 1 mV (project row) | 5 ns | 2.94 ns | ss_cold | met |
| comparator window minus decision for 0.1 mV (project row) | 10 ns at least | 1.30 ns | ff_hot | missed (pending) |
| clock non-overlap gap (project row) | 10 ns at least | 11.95 ns | ff_hot | met |

The model's worst SNDR is 85.18, 86.09 and 85.02 dB at tt, ss_cold and ff_hot, with medians over the 192 runs of 87.03, 87.54 and 86.78 dB, and every worst run sits at the systematic offset. The 2 dB margin of the project row sndr_margin is met only at ss_cold (pending, note SNDR margin). The model reads 92.5 dB in its ideal mode and 72.4 to 73.4 dB for a -3 dBFS tone at 332 Hz, where the chosen NTF leaves the third harmonic in band. The planted circuit fault of the model (the NMOS cascode bias diode drawn 2 um long instead of 20 um) takes the model's worst SNDR to 53.6 to 79.6 dB over the corners, and the run caught all three faults of signoff/cadtrilevel.toml and the layout fault of integ1. Every top-level bench counted one phase 1, one phase 2 and one comparator clock in each of its clock periods.

The clean-clone run of commit 37da587, the only job on the machine, took 2405 s of wall time (signoff 2148 s) and 212.3 CPU minutes of benches on 8 cores: the six dc runs 123.3 of them, the three sine runs 57.3, the offset samples 7.3, wake 6.9, the flow of seq and dec 5.8, model 3.9, comp 3.1, comp_offset 2.5 and power 1.3. The last sine run, started late, sets the wall time. Both the CPU budget of 90 minutes and the decimator issue's 25 minutes of wall time are missed (pending rows cpu_budget and ci_wall); the cuts tried are in the note Bench CPU time. The run of commit 84d89ec, the same benches alone on the machine, took 2568 s and 226.6 CPU minutes. The run of commit 59aad88, beside two to three single-thread ngspice runs, took 3214 s and 255.0 CPU minutes. The CLK corners through the phase edges cost about 1.3 times the CPU of a dc run and 1.6 to 1.9 times that of a wake run (the same benches at the crossings on 6a2e465 and 29828ef, both beside eight records), which puts an unloaded run near 180 CPU minutes (estimate, not measured), or about 90 minutes of benches on 2 cores. The run of commit bfc682b, on an unloaded machine with the 0.5 pF units and the earlier CLK, took 1535 s and 141.1 CPU minutes (dc 73.4, sine 34.6). Both are over the budget of 90 (pending). The top-level decks start CLK's repeating pattern 400 ns before its rising edge, so that the step after the wrap, which ngspice does not bound, ends before the edge; they hold a corner every 2 ns through the phase edges, count their clock phases, and fail a run whose reset rises again after its release (notes Lost clock period and Transistor records on the 1.5 pF integrator). integ1 alone gives SIGNOFF PASS (DRC, LVS, extraction, the ota1 bench on the extracted netlist and its planted fault).

![Bitstream and its sinc3 output at tt](doc/sine_tt.png)

The plot (`make demo`, drawn from a sine run of the first cut) shows the first 320 codes after READY and their sinc3 output against the input.

## Layout

The first integrator is drawn as one leaf cell by scripts/integ1_layout.py (klayout.db), 847 by 157 um. The OTA input pair is 48 fingers in common centroid, the folding sources and sinks are interdigitated, and Cs1, Cd1 and Ci1 are 32 MIM units of 1.5 pF in a common-centroid array ringed by 40 dummy units. The CMFB node of ota1 runs between the two outputs with a ground shield outside each, so it couples equally to both and not to the DAC plates. `make layout` writes build/gds/integ1.gds, which is never committed. signoff/integ1.toml judges it (DRC in KLayout and Magic, LVS, extraction, and the ota1 gain on the extracted netlist), and every bench of signoff/cadtrilevel.toml that holds integ1 simulates the extracted netlist. The planted layout fault swaps half the fingers of each input device to the other virtual ground and is caught by LVS. Details are in doc/notes/integ1-layout.md.

![integ1 layout](doc/integ1_layout.png)

## Known limits

- The comparators decide within the short window of the clock generator. The comp bench, now clocked by the clock generator, reads a cclk window of 2.69, 4.28 and 9.10 ns at ff_hot, tt and ss_cold and leaves 1.30 to 5.76 ns after the decision for 0.1 mV (CI runs of b184451, 45ceafc and 0c533bb, schematic), against 10 ns asked of a window of tens of ns (pending). The long window tried on the charge-held code latch set DP and DN together at ss_cold (long comparator window note). The trip point moves by one bisection step (3.9 uV) between a stored +1 and a stored 0, so the comparator shows no hysteresis.
- The comparator offset is 19.0 mV (\|mean\| + 3 sigma over 30 samples, schematic) against its 15 mV budget. A larger StrongARM met the budget, but its kickback lifts the common mode of x2 by about 8 mV inside every comparator window, against under 1 mV with the present pair, and the wake rows then missed (single wake runs at tt with each pair, integ1 extracted, comparator offset note).
- The windowed DC figures are multiples of 0.0061% FS, the smallest weight of the triangular window, and a dc record of 289 codes holds three window starts after the 32 settling clocks. The figure at +0.5 FS depends on the x1 state at the ends of each window, with the input on a quantizer threshold, and has moved by up to 0.3% FS with the simulator's step choices in earlier runs (note DC error split at ss_cold).
- Comparator decisions on inputs of a few mV depend on the time step (comparator offset note). The top-level decks do not hold the short steps of the comparator benches, and in the 2048-clock spectrum records 27 to 48 codes a record differ from the sign of the comparator input at the clock edge, for inputs of up to 9.9 mV at tt and 6.0 mV at ss_cold (`make spectrum` on commit ee41ae3, integ1 extracted).
- The transistor records of `make spectrum` on commit 29828ef (four of 2048 clocks at each corner, −3 dBFS at 625 Hz, integ1 extracted with its 1.5 pF units) read 89.65 dB at tt and 87.23 dB at ss_cold against 85.61 and 86.55 dB for the model at the same tone phases, inside the spread of 16 model groups (84.94 to 90.51 and 84.83 to 90.28 dB), with no reset pulse and every clock phase kept. The records of commit 6a2e465 had broken 3.5 to 4.5 ms into the run (32.72 and 38.48 dB): single long steps at the phase 1 edge and after the wrap of the CLK pattern flipped the latch that the reset driver holds on ph1, and the integrators were reset. The flips were numerical, and commit 29828ef draws CLK with its wrap 400 ns before the rising edge and a corner every 2 ns through the phase edges (note Transistor records on the 1.5 pF integrator).
- With kT/C held at its floor, the in-band noise of the first integrator is over the budget's thermal total at tt and ff_hot even with the 1.5 pF units, and the model's worst SNDR is 1.02 dB over the limit at ff_hot, short of the 2 dB of the sndr_margin row (CI run of 0c533bb; notes First-integrator noise against its budget and SNDR margin). The model leaves out the second stage's noise, the reference noise and clock jitter, and it takes the CMFB as ideal (model note).
- Outside CI, on commit 4ff028c, `make mismatch` measured all 16 samples of the dc bench at tt (±0.5 FS, 8 samples each) within -0.236 to +0.182% FS, sigma 0.15% FS (schematic, integ1 extracted; DC error over mismatch record).
- `make crossings` on commit bcc05e5 (integ1 extracted) met the dc rows at the three crossings that are not corners, within 0.0061% FS and a model agreement within 0.0061% FS, and the wake rows on wake_short, the wake deck with a corner every 0.1 ns through each CLK edge: the integrators settle 7.834 to 11.742 us before READY, and the common modes step by at most 4.87 mV, within half the 10 mV band (Crossings record). With the CI deck's ordinary steps x2's common mode drifted by 13 to 18 mV after the release at ff_hot_lowv and ff_hot_rchigh (commit 29828ef), a charge error of the steps on the floating CMFB nodes; CI keeps the ordinary deck at its corners, where it meets the rows, because the short steps cost about eight times the CPU. ota1's gain over VCM ± 0.25 V per side misses at ff_hot_lowv (ff, 85 C, 1.62 V) with 63.75 dB against 66 dB, and is pending. Its gain at VCM is 70.98 dB there, and the model at that crossing reads a worst SNDR of 85.47 dB over 192 runs (Crossings record). The comparator window misses at every crossing as at the corners.
- For tones below about 340 Hz the loop puts its third harmonic in band at about -72 dBc, a property of the chosen NTF: the model reads 72.4 to 73.4 dB at 332 Hz (CI run of 0c533bb).
- The offset trim, which the specification leaves to later work, is not built. It stands in signoff/pending (trim), and the offset row judges the untrimmed part.
- The decimator's words at R = 32 lose 0.72 dB of SNDR against the bitstream at ss_cold (model, seed 1; 0.20 to 0.87 dB over seeds 1 to 16) against the project row's 0.5 dB. The decimation aliases shaped quantization noise from around 8 kHz into the band, and ss_cold, with the least thermal noise, shows it most (pending, note Sinc3 decimator).

## Use

Two commands do all the set-up on a fresh machine with the tools below. `make demo` runs the main job, a top-level conversion of a −3 dBFS 1 kHz sine at typical, and writes doc/sine_tt.png (the bitstream and its sinc3 output). `make test` runs the tests: the Python measurement, coefficient, SNDR, model and report-parsing code, the sequencer's synthesis and its Icarus testbench.

Needed tools: ngspice, Yosys (with read_slang), Icarus Verilog, Verilator, OpenROAD with the stock flow under FLOW_HOME, KLayout, the SKY130 kit under PDK_ROOT, Python 3 with venv, and `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/cadtrilevel.toml`, which runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Rows that are not met or not built yet stand in signoff/pending with their reasons, and CI prints that list. `.ci/run` installs what it uses, builds everything from source, runs `make test` and `make layout`, runs `signoff run` on every configuration in signoff/ and prints each bench's CPU time. The layout script needs PYTHON_EXE, a Python with the klayout module, and the layout checks need Magic and netgen.

`make model` builds the model's Verilator binary into build/model, and `make flow` runs the stock OpenROAD flow on the sequencer into build/flow (`make seq-routed` turns its routed netlist into the SPICE that the top-level benches simulate). `make plots` draws the datasheet's plots from the run folders of the last whole sign-off run and from model runs on its parameters. `make spectrum` runs eight transistor records of 2048 clocks at once, at tt and ss_cold with the tone at 0, 90, 180 and 270° (85 to 90 CPU minutes each and 100 minutes of wall time on 8 cores for commit ee41ae3, 79 to 86 CPU minutes and 99 minutes of wall time for commit 6a2e465 beside `make crossings`, 123 to 139 CPU minutes and about 200 minutes of wall time for commit 29828ef beside `make crossings` and a CI run, a line as each starts and ends). `make spectrum-compare` reruns the comparison on the records already in build/spectrum. It then compares the in-band noise averaged over the four records of each corner with the model's at the same tone phases, with the model's noise off and no mismatch, since the decks draw none, and prints the range over 16 such groups of later model records as the error bar. Every record counts its clock phases and fails on a lost one, or on a reset raised again after its release. `signoff sim scripts/spectrum.toml spectrum_decisions --corner tt --at phase=0` reruns the tt record at 0° with short steps through every comparator decision (about 4.3 CPU hours).

Two sweeps run outside CI and print a line per run. `make crossings` runs each block's shortest bench, the dc bench and the wake bench at the crossings of the supply, temperature and passive ranges that are not sign-off corners, and writes doc/crossings.md. `make mismatch` runs the dc bench at ±0.5 FS over 8 fixed-seed mismatch samples at tt and writes doc/mismatch.md. `make comp-offset` finds the offset of one comparator by bisection over 30 fixed-seed samples at tt and writes doc/comp_offset.md.
