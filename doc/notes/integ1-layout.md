# First integrator layout

integ1 is drawn as one leaf cell by scripts/integ1_layout.py, a klayout.db script that places the device shapes and draws straight wires. `make layout` writes build/gds/integ1.gds, and signoff/integ1.toml checks it against spice/integ1.spice and its subcircuits. The script holds its own copy of the netlist, so a slip in the drawing shows up in LVS.

The cell is 846.8 um by 156.6 um, 132,615 um² (integ1.area_um2, extracted, `signoff run signoff/integ1.toml`). It was 638.4 um by 110.3 um with 0.5 pF units, before the capacitors were raised for the SNDR margin (note SNDR margin).

## Floorplan

A single horizontal routing channel, 31.9 um high, runs the full width of the cell. Every net is one met2 track in this channel except vss, which has two more tracks as shields, and every device terminal drops a straight stub onto its track. The transistors take the left 316 um and the MIM array the right 524 um.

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

The unit is a 27.39 um square cap_mim_m3_1, 1.52 pF at tt with the kit's area and perimeter terms. Cs1 and Cd1 are four units per side and Ci1 is eight, so k1 = 0.5 and Cd1 = Cs1 hold exactly. The unit pitch is 29.18 um, which leaves 1.51 um between bottom plates. Each top plate is covered by a met4 plate with a via3 every 2 um.

## Matching

- The input pair is one diffusion of 48 fingers of 25/1.35 um. The drains alternate between foldn and foldp with tail sources shared in between, so the fingers run A B B A A B B A and both devices have their centroid at the middle. Both gate rails are on the far side of the diffusion.
- The folding sources (40/10 um) are one diffusion of four 20 um fingers in A B B A order, with the drains at the ends and in the middle. The folding sinks (15.5/20 um, 7.75 um fingers) and the control sinks (3.2/10 um, 1.6 um fingers) are drawn the same way.
- The CMFB replica devices are single fingers with the finger widths of the OTA devices they copy (the tail is 23.2 um against 23 um), so the narrow-width shift is the same in both.
- The cascodes are two-finger devices side by side, and the 8 um switch PMOS are two fingers of 4 um.
- The upper row of the MIM array runs Ip Sp Dp Ip Ip Dp Sp Ip In Sn Dn In In Dn Sn In (I for Ci1, S for Cs1, D for Cd1, p and n for the side), and the lower row is the same order reversed. Every group is point-symmetric about the centre of the array and symmetric within its own half row, so linear gradients in either direction cancel in k1 and in Cd1/Cs1.
- The dummy units form an end column on each working row and a full row outside each. Their plates are tied to a met3 bar around the array that runs down to the vss track.

## Extracted parasitics

`signoff run signoff/integ1.toml` gives integ1.wiring_fF = 5309 fF (extracted), the sum of all wiring capacitance in the cell. The split by net below comes from the netlist that the same run extracts (build/signoff/integ1/netlists/integ1.spice). The p side is vgn, outp and tpp, the n side vgp, outn and tpn.

| extracted wiring capacitance (fF) | p side | n side |
|---|---|---|
| virtual ground to output, beside Ci1 | 507.1 | 507.0 |
| top plate to Cs1 bottom plate | 253.7 | 253.6 |
| top plate to Cd1 bottom plate | 253.6 | 253.6 |
| virtual ground to its own top plate | 47.7 | 47.1 |
| virtual ground to vss | 50.2 | 47.1 |
| virtual ground, total | 724.8 | 718.7 |
| output to cmc | 26.0 | 25.5 |
| output to the Cd1 and Cs1 bottom plates of its own side | 10.0 | 9.8 |
| output to the Cd1 and Cs1 bottom plates of the other side | 1.4 | 1.2 |
| output to vss | 204.7 | 202.5 |
| output, total | 798.3 | 795.5 |
| top plate to vss | 59.8 | 53.6 |
| top plate, total | 620.6 | 613.8 |

The plate-to-plate figures are 63.4 fF per unit in every group, so they scale with the unit count and leave k1 at 0.5. The wiring between the virtual grounds and all clock lines together is 0.39 fF (vgn) and 0.28 fF (vgp), nearly all of it to rst and ph2e, the gates of the four switches on the virtual grounds. Each virtual ground has at most 0.63 fF to any DAC or sampling plate and 0.41 fF to the top plate of the other side, and the mirrored pairs agree within 0.1 fF. The two virtual grounds differ by 6.1 fF in total. The largest part is to tail (49.6 against 43.3 fF), where the vgn gate rail of the input pair is the outer one. Moving the far tap strip of the pair 0.8 um further out changed this by less than 0.5 fF.

The CMFB node cmc sees the two outputs within 1.7% (26.0 and 25.5 fF). Its wiring to each DAC and sampling plate is 0.28 to 0.31 fF, and it has none to the top plates. Its 2.1 fF to the clocks comes from the gates of its own switches, mostly rst and rstb. The outputs see each other through 27.4 fF. Their wiring to the plates of their own side did not move with the track order, so it lies in the array, where the Ci1 units sit next to Cs1 and Cd1 units.

The top plates differ by 6.8 fF, mostly to vss. Under the array tpp has the lower output shield two tracks away, while nothing runs beyond tpn there.
## Results

The ota1 row of `signoff run signoff/integ1.toml` simulates the ota1 bench on the extracted netlist at each corner. The schematic figures are from the same bench on the schematic (`signoff sim signoff/integ1.toml ota1 --corner C --schematic`), both with the CMFB replica and the 6 pF capacitors.

| corner | gain_db, extracted | gain_db, schematic | pm_deg, extracted | ugf_mhz, extracted | cpu_s, extracted |
|---|---|---|---|---|---|
| tt | 74.06 | 74.06 | 90.0 | 1.10 | 1.04 |
| ss_cold | 73.40 | 73.40 | 96.9 | 1.09 | 1.45 |
| ff_hot | 71.34 | 71.39 | 88.6 | 1.11 | 1.15 |

The schematic is written as the drawn fingers, so the gains agree within 0.05 dB. The extracted wiring lowers the unity-gain frequency by about 10% against the schematic (1.22, 1.19 and 1.24 MHz).

DRC is clean in the two rule sets that `signoff run signoff/integ1.toml` runs, the kit's manufacturing-rule KLayout deck and Magic's full rules, and netgen matches Magic's extraction with the schematic, in the same run. Neither of those two checks the nitride poly cut round a poly contact outside a core cell (Magic does not read npc from GDS), so that rule, licon.15 (npc 0.1 um beyond every poly licon), was run on the same layout with the kit's other KLayout deck, sky130A.lydrc with its front-end rules turned on: no item. That deck's other items are licon.12 on the 7 diffusions that are more than 5.7 um across both ways, which the rule as coded there flags whatever their contacts (every source and drain stripe is contacted along its length), and m3.3ab and m4.5ab at 76 places each, edge pairs at zero distance where a part of a metal shape wider than 3 um meets a narrower part of the same shape.
