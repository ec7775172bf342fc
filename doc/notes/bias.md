# Bias

The bias block turns the 5 uA fed into IBIAS into the four gate voltages of both OTAs. The reference current flows through a series switch into an NMOS diode, whose gate is vbn. Mirrors from vbn feed a PMOS diode for vbp and a long PMOS lvt diode for vbpc, and a PMOS mirror from vbp feeds a long NMOS diode for vbnc. ota2 uses the same voltages with a quarter of the device widths.

| port | dir | description |
|---|---|---|
| ibias | in | 5 uA into the pin from the bench source on VDDA, with 10 Mohm beside it |
| en | in | ENABLE at VDDD levels, high is on |
| vdda, vss | supply | analog supply and ground |
| vbp | out | PMOS tail and source gates |
| vbpc | out | PMOS cascode gates |
| vbnc | out | NMOS cascode gates |
| vbn | out | NMOS folding sinks, and the CMFB reference level |

| branch | devices (W/L, um) | current at tt |
|---|---|---|
| reference | lvt switch 40/2, diode 10/20 | 5.1 uA from the pin |
| vbp | mirror 10/20, PMOS diode 40/10 | 5.1 uA |
| vbnc | PMOS mirror 8/10, NMOS diode 0.8/20 | 1.1 uA |
| vbpc | mirror 2/20, PMOS lvt diode 1/6.5 | 0.9 uA |

The block draws 7.0 uA from vdda at tt, or 12 uA with the reference current. The pin sits at 0.82 V at tt and 0.84 V at ss_cold.

The series switch is lvt because a standard NMOS with its source at vbn has only 0.8 V of gate drive at ss_cold, below its body-shifted threshold. Its 2 um length keeps the pin leakage small in power-down.

## Power-down

An inverter on vdda makes the complement of en. With en low the switch opens the pin, vbn and vbnc are pulled to vss, and vbp and vbpc to vdda, so every mirror and every OTA current source is off. Every lvt device in a path from vdda to vss is in series with an off standard device of at least 10 um length, apart from the pin switch, which sits behind the bench's 10 Mohm.

## Results

Schematic, operating point in the ota1 bench:

| corner | vbp | vbpc | vbnc | vbn | ibias pin |
|---|---|---|---|---|---|
| tt | 0.570 V | 0.857 V | 1.057 V | 0.814 V | 0.817 V |
| ss_cold | 0.299 V | 0.554 V | 1.055 V | 0.837 V | 0.842 V |
| ff_hot | 0.834 V | 1.155 V | 1.049 V | 0.794 V | 0.796 V |

Settling after en rises (transient with ota1 and ota2 attached and held in reset, ENABLE through 100 ohm with a 2 ns edge, the 5 uA source switched with it):

| corner | ota1 supply within 1% | all four voltages within 1 mV |
|---|---|---|
| ss_cold | 4.1 us | 4.3 us |
| tt | 4.1 us | 4.4 us |

Power-down leakage from a 10 us transient at ff_hot, with ota1 and ota2 attached, clocks stopped and rst high, is 0.69 nA from VDDA in total. Of that, 0.52 nA flows through the pin switch from the 10 Mohm, 0.03 nA through the bias block and 0.14 nA through the two OTAs.

Most of the settling time goes into charging the vbn and vbp lines with the 5 uA reference. At ss_cold vbp sits at 0.30 V, so its NMOS mirror has little headroom and the ota1 tail runs 3% below its tt value.
