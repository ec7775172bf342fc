# OTA1 and OTA2

Both integrator amplifiers are fully differential folded cascodes with a PMOS lvt input pair and a switched-capacitor CMFB. The virtual grounds sit near 0.45 V (from REFN) and the outputs at vcm (0.9 V), with a swing of 0.25 V per side in normal operation. ota2 is ota1 with every current-carrying device at a quarter of the width and the same lengths, biased from the same four voltages.

| port | dir | description |
|---|---|---|
| inp, inn | in | virtual grounds, about 0.45 V |
| outp, outn | out | outputs, v(outp) - v(outn) = +A (v(inp) - v(inn)) |
| vdda, vss | supply | analog supply and ground |
| vbp, vbpc, vbnc, vbn | in | bias from the bias block |
| vcm | in | output common-mode reference |
| ph1, ph1b, ph2, ph2b | in | non-overlapping clocks and complements, VDDD levels |
| rst, rstb | in | integrator reset and complement |

## Core

The tail and the two PMOS sources share vbp and a 10 um length. The folding sinks are split into a fixed part on vbn and a control part on the CMFB node cmc. The PMOS cascodes are lvt, because a standard-threshold cascode would need vbpc below 0.1 V at ss_cold. The input pair sits in its own n-well tied to the tail node.

| device | ota1 (W/L, um) | current at tt |
|---|---|---|
| tail, pfet_01v8 | 92/10 | 11.5 uA |
| input pair, pfet_01v8_lvt | 600/1.35 | 5.75 uA each |
| sources, pfet_01v8 | 40/10 | 4.9 uA each |
| PMOS cascodes, pfet_01v8_lvt | 20/1 | 4.9 uA each |
| NMOS cascodes, nfet_01v8 | 10/1 | 4.9 uA each |
| fixed sinks, nfet_01v8 | 15.5/20 | 7.8 uA each |
| control sinks, nfet_01v8 | 3.2/10 | 2.9 uA each |

The input devices are 810 um² each. The kit gives the lvt PMOS 10.9 mV·um of threshold mismatch per device, so 400 um² would leave the pair alone at 0.77 mV of offset. The sources run at a gm/Id near 9 rather than 5, because at ss_cold the top of the stack has only 0.47 V above the highest output.

The control sinks have half the length of the fixed ones, so their small gate keeps the CMFB divider (Cc against the gate) near one half. In ota2 the sink and control widths are 3.95 and 1.1 um instead of a quarter of ota1, to make up for the narrow-width shift of the small control device.

## Common-mode feedback

Each output drives cmc through Cc (0.2 pF in ota1). A refresh capacitor Cr (0.1 pF) on each side is charged to vcm - cmcref during ph2 and placed across Cc during ph1, so that the outputs carry no refresh load while the integrator integrates. In steady state Cc holds vcm - cmcref, so the outputs settle where cmc is cmcref plus the common-mode error of the outputs.

In both OTAs the refresh and the preset take their level from cmcref rather than vbn. A replica of the half-circuit (source, cascodes, a tail half, fixed sink and control device) closes its control gate through the cascodes, so cmcref is the cmc level at which the sinks balance the sources. With vbn the ota2 outputs settled 11 mV above vcm at ss_cold and 12 mV below it at ff_hot, and the ota1 outputs 15 to 21 mV above vcm, and the preset was wrong by the same amount. The ota2 replica copies ota2's own devices with a tail of 11.2/10 and draws 2.7 uA at tt. The ota1 replica copies one drawn finger of each ota1 device with a tail of 23.2/10 and draws 5.5 uA, because a quarter-width copy did not track the narrow sink and control fingers over the corners.

During rst a transmission gate holds cmc at cmcref. The integrator's reset switches hold the outputs at vcm at the same time, so Cc is preset to its operating charge and the loop starts settled. Every switch is an lvt transmission gate (1/0.15 NMOS and 1/0.35 PMOS in ota1, minimum width in ota2). ota2 uses a quarter of ota1's capacitors.

## Testbenches

benches/ota1.sp and benches/ota2.sp hold the amplifier in ph2 with its integrating-phase network and load.

- ota1 has Ci1 = 4 pF from each output to the opposite input, Cs1 + Cd1 = 4 pF from each input to a fixed node and 3 pF of load per side. ota2 has 0.5 pF, 0.25 pF and 1 pF.
- The differential loop gain is taken with a voltage and a current injection at the outputs, combined as T = (Tv·Ti - 1)/(Tv + Ti + 2). We checked the formula against the exact return ratio of an ideal transconductor with the same capacitive network.
- The CM loop is opened at the internal node xdut.cmc. The return path H is v(cmc) over the output common mode with the loop closed, the forward path G is the output common mode with cmc forced at its operating point, and T = -G·H. The extracted netlist must therefore keep the node name cmc.
- The DC point comes from bench-only elements. 1 Tohm resistors beside Ci and Cs have their capacitors' time constants, and a servo through 1 Gohm puts cmc at cmcref plus the output common-mode error, which is the steady state that the preset and the refresh leave. The servo senses through a 1 s low-pass, so it is open in every AC run.
- gain_db is |vod/vid| at 0.1 Hz with the feedback in place, and idd_ua counts the OTA and the bias block but not the 5 uA reference.

Each bench takes about 0.6 s of CPU at every corner.

## Results

Schematic, bench figures at each corner (signoff sim):

| figure | ota1 tt | ota1 ss_cold | ota1 ff_hot | ota2 tt | ota2 ss_cold | ota2 ff_hot |
|---|---|---|---|---|---|---|
| gain_db | 75.5 | 74.9 | 72.8 | 73.8 | 73.4 | 70.5 |
| pm_deg | 87.8 | 88.1 | 87.5 | 87.6 | 87.8 | 87.4 |
| cm_pm_deg | 88.8 | 88.6 | 89.0 | 89.0 | 88.6 | 89.3 |
| loop crossover (MHz) | 1.26 | 1.32 | 1.19 | 1.36 | 1.51 | 1.21 |
| CM crossover (kHz) | 305 | 349 | 275 | 344 | 407 | 300 |
| idd_ua, with bias | 28.4 | 27.6 | 28.9 | 15.3 | 14.9 | 15.5 |

Schematic, further figures at tt:

| figure | ota1 | ota2 |
|---|---|---|
| supply current, OTA alone | 21.4 uA | 5.5 uA |
| GBW, open loop, 3 pF (ota1) or 1 pF (ota2) | 5.6 MHz | 4.2 MHz |
| output swing for gain >= 66 dB | 0.51 to 1.29 V per side | 0.52 to 1.28 V per side |
| input common mode for gain >= 66 dB | 0.11 to 1.25 V | 0.12 to 1.25 V |
| slew rate in the ph2 network, differential | 1.8 V/us | 1.8 V/us |
| input offset, 30 mismatch samples, sigma | 0.49 mV | 1.0 mV |

At ss_cold the ota1 tail has 0.56 V across it (0.15 V saturation voltage) with the inputs at 0.445 V. The offset figure comes from the DC point of the ota1 bench with the kit mismatch switched on, divided by the DC noise gain of the bench.

In a clocked transient with the reset released at the start of ph1, the output common mode moves by at most 5 mV (ota1) and 1 mV (ota2) at tt. At ss_cold and ff_hot the ota1 step is up to 14 mV and its final value differs from vcm by up to 9 mV. The ota2 output common mode stays within 6 mV of its final value from the release on at every corner, and that value is within 4 mV of vcm (top-level wake bench).

## Open points

- The ota1 slew rate is 1.8 V/us differential, about 0.9 V/us per side. Each side can only slew with half the tail current into about 6 pF.
- ota2 reaches 4.2 MHz into 1 pF. At 1.44 uA per input device the pair is already near the weak-inversion limit of gm/Id.
- The control and fixed sinks have different lengths, so the output common mode sits up to 13 mV from vcm at ss_cold and ff_hot.
