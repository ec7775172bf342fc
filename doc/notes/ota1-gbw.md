ota1 gave a GBW of 4.9 MHz into 3 pF at tt with 0.3 pF CMFB capacitors. The input pair was already close to its gm/Id limit at 5.75 uA, so the CMFB capacitors were cut to 0.2 pF and the input devices were later widened to 600/1.35 for offset. The open-loop run now gives 5.6 MHz.
