# First integrator layout

integ1 is drawn as one leaf cell by scripts/integ1_layout.py, a klayout.db script that places the device shapes and draws straight wires. `make layout` writes build/gds/integ1.gds, and signoff/integ1.toml checks it against spice/integ1.spice and its subcircuits. The script holds its own copy of the netlist, so a slip in the drawing shows up in LVS.

The cell is 638.4 um by 109.0 um, 69,611 um² (integ1.area_um2, extracted, `signoff run signoff/integ1.toml`).

## Floorplan

A single horizontal routing channel, 30.7 um high, runs the full width of the cell. Every net is one met2 track in this channel, and every device terminal drops a straight stub onto its track. The transistors take the left 316 um and the MIM array the right 320 um.

| region | contents, left to right |
|---|---|
| PMOS row, above the channel | folding sources, PMOS cascodes, tail and the PMOS half of the CMFB replica (n-well on vdda); CMFB and integ1 switch PMOS (n-well on vdda); input pair (own n-well on tail), drawn mirrored so that its gate stubs face the MIM array |
| NMOS row, below the channel | CMFB capacitors Cc and Cr; CMFB switch NMOS; transmission-gate NMOS; DAC NMOS switches; NMOS cascodes, control sinks, folding sinks, the NMOS half of the CMFB replica; the six switches on the top plates and virtual grounds, next to the MIM array |
| MIM array | 32 working units in two rows of 16, one row on each side of the channel, ringed by 40 dummy units |

Stubs leave the PMOS row in met1, the NMOS row in met3 (through a via stack at the row edge), and the MIM units in met3 from the bottom plate and met4 from the top plate. The two rows of the array use different stub positions within a unit, so stubs from opposite sides never meet.

The tracks are ordered so that the PMOS gate clocks (ph1b, ph2b, rstb, szb, spb, snb) lie next to the PMOS row and the NMOS gate clocks next to the NMOS row. No clock track reaches the input pair or the MIM array. The tracks of vgp, vgn, tpp and tpn start at the end of the NMOS row and are 297 to 315 um long, most of it under the MIM array. The top plates and virtual grounds sit in the middle as vcm, tpp, vgn, vss, vgp, tpn, vbn, so the two sides see mirrored neighbours. An output track beside a virtual ground would add to Ci1 alone and move k1, so no output track lies next to one.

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

`signoff run signoff/integ1.toml` gives integ1.wiring_fF = 3382 fF (extracted), the sum of all wiring capacitance in the cell. The split by net below comes from build/extracted/integ1.spice, written by `signoff extract signoff/integ1.toml integ1` from the same layout.

| extracted wiring capacitance (fF) | p side | n side |
|---|---|---|
| virtual ground to output, beside Ci1 | 170.3 | 170.1 |
| top plate to Cs1 bottom plate | 85.2 | 85.1 |
| top plate to Cd1 bottom plate | 85.2 | 85.1 |
| virtual ground to its own top plate | 30.4 | 29.8 |
| virtual ground to vss | 37.4 | 34.6 |
| virtual ground, total | 349.5 | 343.3 |
| output, total | 366.7 | 361.3 |
| top plate, total | 248.0 | 243.1 |

The plate-to-plate figures are 21.3 fF per unit in every group, so they scale with the unit count and leave k1 at 0.5. The wiring between the virtual grounds and all clock lines together is 0.39 fF (vgn) and 0.28 fF (vgp), nearly all of it to rst and ph2e, the gates of the four switches on the virtual grounds. The two virtual grounds differ by 6.2 fF in total. The largest part is to tail (49.6 against 43.3 fF), where the vgn gate rail of the input pair is the outer one. Moving the far tap strip of the pair 0.8 um further out changed this by less than 0.5 fF.

## Results

The ota1 bench on the extracted netlist (`signoff sim signoff/cadtrilevel.toml ota1 --corner C`, the same bench and layout as the ota1 row of `signoff run signoff/integ1.toml`) against the same bench on the schematic (`signoff sim signoff/integ1.toml ota1 --corner C --schematic`), both with the CMFB replica:

| corner | gain_db, extracted | gain_db, schematic | pm_deg, extracted | cpu_s, extracted |
|---|---|---|---|---|
| tt | 74.06 | 74.89 | 86.1 | 1.15 |
| ss_cold | 73.40 | 74.41 | 90.7 | 1.41 |
| ff_hot | 71.34 | 71.69 | 84.8 | 1.20 |

The extracted gain is 0.4 to 1.0 dB lower. Before the replica was added, the schematic with every device split into the fingers that are drawn gave the same 74.17 dB and 28.74 uA at tt as the extracted netlist (a one-off schematic run), so the difference comes from the narrower fingers and not from the wiring.

DRC is clean in the kit's KLayout deck and in Magic's full rules, and netgen matches Magic's extraction with the schematic, in the same run.
