In the first integ1 layout the ota1 CMFB node cmc ran in the channel between the DAC bottom plate bdn and outp, with outn one track further on. The extracted netlist (`signoff run signoff/integ1.toml`) gave cmc 26.1 fF to outp against 9.1 fF to outn and 10.1 fF to bdn. The sensing capacitors Cc are about 200 fF each, so a 17 fF difference weighs the outputs unequally, turns differential swing into a common-mode error at cmc, and every DAC transition kicked cmc through bdn. Under the array, where cmc and vcm end, the outputs also ran two tracks from a switched plate (outp 15.5 fF to bdn, outn 12.8 fF to tpp).

cmc now runs between the two outputs, and a vss shield lies on the outer side of each (bdn, vss, outp, cmc, outn, vss, vcm). The same run on the new layout gives:

| extracted wiring capacitance (fF) | before | after |
|---|---|---|
| cmc to outp | 26.06 | 25.98 |
| cmc to outn | 9.12 | 25.54 |
| cmc to bdn | 10.11 | 0.30 |
| cmc to bdp | 0.73 | 0.30 |
| cmc to bsp, bsn | 0.47, 0.28 | 0.31, 0.28 |
| cmc to tpp, tpn | 0, 0 | 0, 0 |
| outp to bdn | 15.47 | 0.75 |
| outn to tpp | 12.78 | 0.45 |
| outn to vcm | 17.64 | 5.88 |
| outp to outn | 52.01 | 18.91 |
| integ1.wiring_fF | 3382 | 3492 |
| integ1.area_um2 | 69,611 | 70,403 |

The two shield tracks add 1.24 um to the channel and 1.1% to the cell area. The ota1 gain on the extracted netlist is unchanged at every corner.
