ota1 slews at 1.8 V/us differential in its integrating-phase network at tt, short of the 2 V/us target. Each side slews with half the 11.5 uA tail into about 6 pF, and the 22 uA budget leaves no current for a larger tail. This is not fixed, and a 0.5 V differential step still settles to 0.1 mV within 1.2 us of the 1.9 us phase.

The block runs for the loop model read 3.15, 2.86 and 3.39 V/us at tt, ss_cold and ff_hot (integ1 extracted, 20 to 80% of a 0.9 V differential step with a code change, `python -m cadtrilevel.blocks`). The two methods were not compared, so which one the 1.8 V/us above follows is not known, and the model takes the block-run figure.
