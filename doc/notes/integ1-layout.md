# First integrator layout

integ1 is drawn as one leaf cell by scripts/integ1_layout.py, a klayout.db script that places the device shapes and draws straight wires. `make layout` writes build/gds/integ1.gds, and signoff/integ1.toml checks it against spice/integ1.spice and its subcircuits. The script holds its own copy of the netlist, so a slip in the drawing shows up in LVS.

The cell is 638.4 um by 110.3 um, 70,403 um² (integ1.area_um2, extracted, `signoff run signoff/integ1.toml`).

## Floorplan

A single horizontal routing channel, 31.9 um high, runs the full width of the cell. Every net is one met2 track in this channel except vss, which has two more tracks as shields, and every device terminal drops a straight stub onto its track. The transistors take the left 316 um and the MIM array the right 320 um.

| region | contents, left to right |
|---|---|
| PMOS row, above the channel | folding sources, PMOS cascodes, tail and the PMOS half of the CMFB replica (n-well on vdda); CMFB and integ1 switch PMOS (n-well on vdda); input pair (own n-well on tail), drawn mirrored so that its gate stubs face the MIM array |
| NMOS row, below the channel | CMFB capacitors Cc and Cr; CMFB switch NMOS; transmission-gate NMOS; DAC NMOS switches; NMOS cascodes, control sinks, folding sinks, the NMOS half of the CMFB replica; the six switches on the top plates and virtual grounds, next to the MIM array |
| MIM array | 32 working units in two rows of 16, one row on each side of the channel, ringed by 40 dummy units |

Stubs leave the PMOS row in met1, the NMOS row in met3 (through a via stack at the row edge), and the MIM units in met3 from the bottom plate and met4 from the top plate. The two rows of the array use different stub positions within a unit, so stubs from opposite sides never meet.

The tracks are ordered so that the PMOS gate clocks (ph1b, ph2b, rstb, szb, spb, snb) lie next to the PMOS row and the NMOS gate clocks next to the NMOS row. No clock track reaches the input pair or the MIM array. The tracks of vgp, vgn, tpp and tpn start at the end of the NMOS row and are 297 to 315 um long, most of it under the MIM array. The top plates and virtual grounds sit in the middle as vcm, tpp, vgn, vss, vgp, tpn, vbn, so the two sides see mirrored neighbours. An output track beside a virtual ground would add to Ci1 alone and move k1, so no output track lies next to one.

The CMFB node cmc runs between outp and outn, and a vss shield lies on the outer side of each output (bdn, vss, outp, cmc, outn, vss, vcm). The sensing capacitors Cc therefore see the same wiring from both outputs, and neither cmc nor an output runs beside a DAC plate, a sampling plate or a top plate. A shield has no stub of its own. It runs as far as its two neighbours and is tied to the main vss track by via2 on the met3 stub that comes down from the dummy bar at the left end of the array.

Every MOS has a tap strip along its channel side, and devices wider than 12 um have a second one beyond the gate rails, so no diffusion lies more than 15 um from a tap.

## Unit capacitor

The unit is a 15.81 um square cap_mim_m3_1, 0.51 pF with the kit's area and perimeter terms. Cs1 and Cd1 are four units per side and Ci1 is eight, so k1 = 0.5 and Cd1 = Cs1 hold exactly. The unit pitch is 17.6 um, which leaves 1.51 um between bottom plates. Each top plate is covered by a met4 plate with a via3 every 2 um.

## Matching

- The input pair is one diffusion of 48 fingers of 25/1.35 um. The drains alternate between foldn and foldp with tail sources shared in between, so the fingers run A B B A A B B A and both devices have their centroid at the middle. Both gate rails are on the far side of the diffusion.
- The folding sources (40/10 um) are one diffusion of four 20 um fingers in A B B A order, with the drains at the ends and in the middle. The folding sinks (15.5/20 um, 7.75 um fingers) and the control sinks (3.2/10 um, 1.6 um fingers) are drawn the same way.
- The CMFB replica devices are single fingers with the finger widths of the OTA devices they copy (the tail is 23.2 um against 23 um), so the narrow-width shift is the same in both.
- The cascodes are two-finger devices side by side, and the 8 um switch PMOS are two fingers of 4 um.
- The upper row of the MIM array runs Ip Sp Dp Ip Ip Dp Sp Ip In Sn Dn In In Dn Sn In (I for Ci1, S for Cs1, D for Cd1, p and n for the side), and the lower row is the same order reversed. Every group is point-symmetric about the centre of the array and symmetric within its own half row, so linear gradients in either direction cancel in k1 and in Cd1/Cs1.
- The dummy units form an end column on each working row and a full row outside each. Their plates are tied to a met3 bar around the array that runs down to the vss track.

## Extracted parasitics

`signoff run signoff/integ1.toml` gives integ1.wiring_fF = 3492 fF (extracted), the sum of all wiring capacitance in the cell. The split by net below comes from the netlist that the same run extracts (build/signoff/integ1/netlists/integ1.spice). The p side is vgn, outp and tpp, the n side vgp, outn and tpn.

| extracted wiring capacitance (fF) | p side | n side |
|---|---|---|
| virtual ground to output, beside Ci1 | 170.3 | 170.1 |
| top plate to Cs1 bottom plate | 85.2 | 85.1 |
| top plate to Cd1 bottom plate | 85.2 | 85.1 |
| virtual ground to its own top plate | 30.4 | 29.8 |
| virtual ground to vss | 38.3 | 35.2 |
| virtual ground, total | 350.2 | 344.0 |
| output to cmc | 26.0 | 25.5 |
| output to the Cd1 and Cs1 bottom plates of its own side | 6.4 | 6.2 |
| output to the Cd1 and Cs1 bottom plates of the other side | 1.4 | 1.2 |
| output to vss | 125.1 | 122.9 |
| output, total | 369.5 | 366.7 |
| top plate to vss | 42.1 | 37.8 |
| top plate, total | 248.4 | 243.6 |

The plate-to-plate figures are 21.3 fF per unit in every group, so they scale with the unit count and leave k1 at 0.5. The wiring between the virtual grounds and all clock lines together is 0.39 fF (vgn) and 0.28 fF (vgp), nearly all of it to rst and ph2e, the gates of the four switches on the virtual grounds. Each virtual ground has at most 0.52 fF to any DAC or sampling plate and 0.41 fF to the top plate of the other side, and the mirrored pairs agree within 0.2 fF. The two virtual grounds differ by 6.2 fF in total. The largest part is to tail (49.6 against 43.3 fF), where the vgn gate rail of the input pair is the outer one. Moving the far tap strip of the pair 0.8 um further out changed this by less than 0.5 fF.

The CMFB node cmc sees the two outputs within 1.7% (26.0 and 25.5 fF). Its wiring to each DAC and sampling plate is 0.28 to 0.31 fF, and it has none to the top plates. Its 2.1 fF to the clocks comes from the gates of its own switches, mostly rst and rstb. The outputs see each other through 18.9 fF. Their wiring to the plates of their own side did not move with the track order, so it lies in the array, where the Ci1 units sit next to Cs1 and Cd1 units.

The top plates differ by 4.9 fF, mostly to vss. Under the array tpp has the lower output shield two tracks away, while nothing runs beyond tpn there.
## Results

The ota1 row of `signoff run signoff/integ1.toml` simulates the ota1 bench on the extracted netlist at each corner. The schematic figures are from the same bench on the schematic (`signoff sim signoff/integ1.toml ota1 --corner C --schematic`), both with the CMFB replica.

| corner | gain_db, extracted | gain_db, schematic | pm_deg, extracted | cpu_s, extracted |
|---|---|---|---|---|
| tt | 74.06 | 74.89 | 86.1 | 1.34 |
| ss_cold | 73.40 | 74.41 | 90.7 | 1.30 |
| ff_hot | 71.34 | 71.69 | 84.7 | 1.40 |

`signoff sim signoff/cadtrilevel.toml ota1 --corner ff_hot` gives the same gain and phase margin on the extracted netlist, with a common-mode phase margin of 86.8 degrees. The extracted gain is 0.4 to 1.0 dB lower. Before the replica was added, the schematic with every device split into the fingers that are drawn gave the same 74.17 dB and 28.74 uA at tt as the extracted netlist (a one-off schematic run), so the difference comes from the narrower fingers and not from the wiring.

The wake bench with the extracted integ1 and every other block as a schematic (`signoff sim signoff/cadtrilevel.toml wake --corner tt --at enable_phase=0.48,0.52 --out build/wake.tt`) meets both rows:

| enable_phase | wake.ready_us | wake.settle_margin_us |
|---|---|---|
| 0.48 | 13.75 | 7.83 |
| 0.52 | 17.50 | 11.74 |

DRC is clean in the kit's KLayout deck and in Magic's full rules, and netgen matches Magic's extraction with the schematic, in the same run.
