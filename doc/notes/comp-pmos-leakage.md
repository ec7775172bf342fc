With clk low the comparator drew 394 nA from vdda at ff_hot, most of the power-down limit for the whole macro. A standard PMOS of 0.15 um length leaks about 57 nA/um at that corner, and the latch and logic had several um of them switched off. Every PMOS that is off with the supply across it is now hvt, the tail is a stack of two devices, and the same 3 us idle run now gives about 1 nA.
