ota1 slews at 1.8 V/us differential in its integrating-phase network at tt, short of the 2 V/us target. Each side slews with half the 11.5 uA tail into about 6 pF, and the 22 uA budget leaves no current for a larger tail. This is not fixed, and a 0.5 V differential step still settles to 0.1 mV within 1.2 us of the 1.9 us phase.
