The first ota1 bench at tt gave a DC gain of 66.3 dB. vbnc at 0.93 V left the folding sinks at 0.26 V against a saturation voltage of 0.25 V, and vbpc left the PMOS sources only 0.25 V. The vbnc diode is now 0.8/20 and the vbpc diode 1/6.5, which puts the folding nodes at 0.36 V and the sources at 0.34 V, and the same bench gives 75.5 dB.
