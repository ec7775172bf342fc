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
| integ1 | spice/integ1.spice | ota1, Cs1 = Cd1 = 2 pF, Ci1 = 4 pF per side, bottom-plate sampling, tri-level DAC switches, reset |
| integ2 | spice/integ2.spice | ota2, Cs2 = 0.25 pF, Ci2 = 0.5 pF per side, reset |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | folded cascode, PMOS lvt input pair near 0.45 V, switched-capacitor CMFB |
| bias | spice/bias.spice | IBIAS diode behind a series switch, bias voltages, power-down clamps |
| ffsum | spice/ffsum.spice | passive summing array, weights 1 : 1.56 : 0.92 : 0.5 (u, x1, x2, threshold) |
| comp | spice/comp.spice | StrongARM comparator with SR latch, cleared in reset |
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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the tools below. `make demo` runs the main job, a top-level conversion of a −3 dBFS 1 kHz sine at typical, and writes doc/sine_tt.png (the bitstream and its sinc3 output). `make test` runs the tests: the Python measurement and coefficient code, the sequencer's synthesis and its Icarus testbench.

Needed tools: ngspice, Yosys (with read_slang), Icarus Verilog, the SKY130 kit under PDK_ROOT, Python 3 with venv, and `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/cadtrilevel.toml`, which runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Rows that are not met or not built yet stand in signoff/pending with their reasons, and CI prints that list. `.ci/run` installs what it uses, builds everything from source, runs `make test` and runs `signoff run` on every configuration in signoff/.
