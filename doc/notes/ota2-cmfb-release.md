In the clocked ota2 transient at tt the output common mode rose 100 mV when reset was released and settled 67 mV above vcm. The quarter-width control sinks (0.8 um) lose current to the narrow-width shift, so at cmc = vbn the sinks fell short and cmc had to rise 62 mV above its preset. The sinks are now 3.95 um and the control devices 1.1 um, and the same run moves by 1 mV at tt and by 23 mV at ff_hot.
