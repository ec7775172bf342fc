With 300/1.35 input devices (405 um²) the ota1 input offset over 30 mismatch samples at tt was 0.68 mV (one sigma). The kit gives the lvt PMOS 10.9 mV·um of threshold mismatch per device, so the pair alone contributed 0.77 mV. The input devices are now 600/1.35, and the same 30 samples give 0.49 mV.
