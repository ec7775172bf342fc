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
| integ1 | spice/integ1.spice, scripts/integ1_layout.py | ota1, Cs1 = Cd1 = 2 pF, Ci1 = 4 pF per side as 0.5 pF MIM units, bottom-plate sampling, tri-level DAC switches, reset; drawn as one leaf cell |
| integ2 | spice/integ2.spice | ota2, Cs2 = 0.25 pF, Ci2 = 0.5 pF per side, reset |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | folded cascode, PMOS lvt input pair near 0.45 V, switched-capacitor CMFB preset and refreshed from a replica of the half-circuit |
| bias | spice/bias.spice | IBIAS diode behind a series switch, bias voltages, power-down clamps |
| ffsum | spice/ffsum.spice | passive summing array, weights 1 : 1.56 : 0.92 : 0.5 (u, x1, x2, threshold) |
| comp | spice/comp.spice | StrongARM comparator with a charge-held code latch, cleared in reset |
| dacdrv | spice/dacdrv.spice | REFP, REFN or VCM select for the Cd1 bottom plates, DP and DN interlocked |
| clkgen | spice/clkgen.spice | non-overlapping phases, early phases, comparator clock |
| rstdrv | spice/rstdrv.spice | reset and its complement for the switch gates |
| tgate, tgate_small, nswitch, pswitch | spice/*.spice | switches (lvt transmission gates on every mid-rail node) |
| seq | rtl/seq.sv | wake-up sequencer, synthesised to sky130_fd_sc_hd and simulated as the kit's transistors |

The coefficients come from `make ntf` (python/cadtrilevel/ntf.py): a maximally flat NTF with both zeros at DC and an out-of-band gain of 1.5 gives a1 = 0.781 and a2 = 0.229, so with k1 = k2 = 0.5 the summing weights are 1 : 1.562 : 0.915 : 0.5. Its known-answer test turns (1 − z⁻¹)² into a1 = 2 and a2 = 1 exactly. Block notes and design failures are in doc/notes/, and the review of the plan in doc/design_review.rst.

## Ports

| port | dir | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V analog and logic supplies, one ground |
| INP, INN | in | differential input, common mode 0.9 V, ±0.45 V per side at full scale |
| REFP, REFN, VCM | in | bench reference, 1.35, 0.45 and 0.9 V |
| IBIAS | in | 5 uA sunk from the bench, which gates it with ENABLE |
| CLK | in | 256 kHz, 50% duty, VDDD levels |
| ENABLE | in | asynchronous, low is power-down |
| READY | out | high once the integrators have settled |
| DP, DN | out | tri-level code: DP = +1, DN = −1, neither = 0 |

## Results

Figures from the clean-clone CI run of commit ea30d28 (`signoff run signoff/cadtrilevel.toml`), at the tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C) corners. Every bench that holds integ1 simulates its extracted netlist (capacitance), and every other cell is simulated from its schematic. Worst means worst over the corners that the row covers.

| row | limit | worst | where | status |
|---|---|---|---|---|
| sine amplitude error, -3 dBFS 1 kHz, tt (function_typ) | ±0.5% FS | -0.004% FS | tt | met |
| sine amplitude error, every corner (function) | ±0.5% FS | -0.028% FS | ff_hot | met |
| windowed DC mean error at ±0.5 FS (dc_mean) | ±0.5% FS | 0.0182% FS | ff_hot, -0.5 FS | met |
| first integrator offset, \|mean\| + 3 sigma, 30 samples (offset) | 6 mV | 3.25 mV | tt | met (stretch 3 mV missed) |
| ota1 DC gain, extracted (ota1_gain) | 66 dB at least | 71.3 dB | ff_hot | met |
| ota1 / ota2 phase margin | 60° at least | 84.7° / 87.4° | ff_hot | met |
| ota1 / ota2 CM loop phase margin | 45° at least | 86.8° / 88.6° | tt / ss_cold | met |
| ENABLE to READY and settled (wake) | 20 us | 17.5 us | every corner | met |
| VDDA current in power-down (pd_current) | 500 nA | 1.65 nA | ff_hot | met |
| active power (active_power) | 300 uW | 87.5 uW | tt | met |
| sequencer testbench failures / unknown outputs | 0 | 0 / 0 | Icarus | met |
| switch on-resistance, Cs1, Cd1 and Ci1 paths (project row) | 5 kohm | 3.35 kohm | ss_cold | met |
| x1 step error for codes 0, +1, -1 (project row) | 1% FS | 0.037% FS | ff_hot | met |
| READY minus settled (project row) | 0 us at least | 7.8 us | every corner, ENABLE at 0.48 | met |
| comparator offset, \|mean\| + 3 sigma, 30 samples (project row) | 15 mV | 19.0 mV | tt | missed (pending) |
| comparator decision for 1 mV (project row) | 5 ns | 2.99 ns | ss_cold | met |
| clock non-overlap gap (project row) | 10 ns at least | 11.95 ns | ff_hot | met |

SNDR (model), the model agreement and the flow rows wait for the real-number model and the flow script. The whole signoff run of cadtrilevel and integ1 took 1067 s of wall time on 8 cores and 107.6 CPU minutes of benches, over the budget of 90 (pending): the six dc runs took 57.3 minutes and the three sine runs 29.6. The clean-clone run of commit e430bbf, which changed only comments, the fault patch's header and documents, gave the same figures and verdicts in 1077 s and 101.0 CPU minutes (dc 51.0, sine 28.5). The same benches took 81.6 to 90.8 minutes with the NOR code latch (clean-clone runs of commits 4c682eb and 5a024f6), which set DP and DN together at tt and ss_cold. The charge-held latch takes about 4% more time points per clock (note Code latch flips), and the host was slower too: the dc run at tt +0.5 FS with the NOR latch, rerun on the same day with more vectors saved, took 613 CPU s against 591 s with the new latch in this run. integ1 alone gives SIGNOFF PASS (DRC, LVS, extraction, the ota1 bench on the extracted netlist and its planted fault).

![Bitstream and its sinc3 output at tt](doc/sine_tt.png)

The plot (`make demo`, drawn from a sine run of the first cut) shows the first 320 codes after READY and their sinc3 output against the input.

## Layout

The first integrator is drawn as one leaf cell by scripts/integ1_layout.py (klayout.db), 638 by 110 um. The OTA input pair is 48 fingers in common centroid, the folding sources and sinks are interdigitated, and Cs1, Cd1 and Ci1 are 32 MIM units of 0.5 pF in a common-centroid array ringed by 40 dummy units. The CMFB node of ota1 runs between the two outputs with a ground shield outside each, so it couples equally to both and not to the DAC plates. `make layout` writes build/gds/integ1.gds, which is never committed. signoff/integ1.toml judges it (DRC in KLayout and Magic, LVS, extraction, and the ota1 gain on the extracted netlist), and every bench of signoff/cadtrilevel.toml that holds integ1 simulates the extracted netlist. The planted layout fault swaps half the fingers of each input device to the other virtual ground and is caught by LVS. Details are in doc/notes/integ1-layout.md.

![integ1 layout](doc/integ1_layout.png)

## Known limits

- The comparators decide within the short window: cclk is high for 2.2 ns at ff_hot to 7.9 ns at ss_cold (100 us runs of the clock generator, schematic, note on the comparator clock window), and the comp bench decides 1 mV in 1.36 to 2.99 ns (CI run of ea30d28, schematic). The DP and DN overlaps of earlier runs were code latch flips at simulator steps across the window close, which the charge-held code latch and its capture flag removed (note Code latch flips). A window of tens of ns and its row are not built (pending): the long window tried on the new latch still set DP and DN together at ss_cold (long comparator window note).
- The comparator offset is 19.0 mV (|mean| + 3 sigma over 30 samples, schematic) against its 15 mV budget. A larger StrongARM met the budget but the wake rows missed at tt and ss_cold, because the common mode of x2 then settles only 21.5 us after ENABLE (single wake runs at tt, integ1 extracted, comparator offset note).
- The windowed DC figure at +0.5 FS depends on the x1 state at the ends of a single window, with the input on a quantizer threshold, and moves by up to 0.3% FS with the simulator's step choices (note DC error split at ss_cold).
- Comparator decisions on inputs of a few mV depend on the time step (comparator offset note). The top-level decks do not hold the 0.02 ns step of the offset bench, and up to 14 codes in each dc run differ from the sign of an input of at most 9.3 mV (single dc runs of commit 4ff028c's circuit with the comparator nodes saved, integ1 extracted, note Code latch flips).
- Outside CI, on commit 4ff028c: `make mismatch` measured all 16 samples of the dc bench at tt (±0.5 FS, 8 samples each) within -0.236 to +0.182% FS, sigma 0.15% FS; `make crossings` met every row it judged at the three crossings that are not corners, with the dc bench within 0.0182% FS and READY 7.8 to 11.7 us after settling (schematic, integ1 extracted; DC error over mismatch and Crossings records).
- For tones below about 340 Hz the ideal loop puts its third harmonic in band at about -72 dBc, a property of the chosen NTF. The SNDR row is taken at 1 kHz, as the specification names it, and will be computed on the model.

## Use

Two commands do all the set-up on a fresh machine with the tools below. `make demo` runs the main job, a top-level conversion of a −3 dBFS 1 kHz sine at typical, and writes doc/sine_tt.png (the bitstream and its sinc3 output). `make test` runs the tests: the Python measurement and coefficient code, the sequencer's synthesis and its Icarus testbench.

Needed tools: ngspice, Yosys (with read_slang), Icarus Verilog, the SKY130 kit under PDK_ROOT, Python 3 with venv, and `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/cadtrilevel.toml`, which runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Rows that are not met or not built yet stand in signoff/pending with their reasons, and CI prints that list. `.ci/run` installs what it uses, builds everything from source, runs `make test` and `make layout`, runs `signoff run` on every configuration in signoff/ and prints each bench's CPU time. The layout script needs PYTHON_EXE, a Python with the klayout module, and the layout checks need Magic and netgen.

Two sweeps run outside CI and print a line per run. `make crossings` runs each block's shortest bench, the dc bench and the wake bench at the crossings of the supply, temperature and passive ranges that are not sign-off corners, and writes doc/crossings.md. `make mismatch` runs the dc bench at ±0.5 FS over 8 fixed-seed mismatch samples at tt and writes doc/mismatch.md. `make comp-offset` finds the offset of one comparator by bisection over 30 fixed-seed samples at tt and writes doc/comp_offset.md.
