The npc of each integ1 transistor ran from 0.1 um outside its first gate to 0.1 um outside its last, so on the 0.15 um gates, whose 0.17 um poly contacts stand 0.01 um past each gate edge, it enclosed the contacts by only 0.09 um across the gate: 54 edges under licon.15 (0.1 um) in the kit's sky130A.lydrc with its front-end rules on. Signoff's DRC did not show it, since Magic does not read npc from GDS and the kit's manufacturing-rule deck checks that enclosure only inside core cells. The npc now runs 0.185 um beyond the outer poly contacts on every side, and the same deck reports no licon.15 item on the layout of commit 9b1a69d; Magic's extraction of the cell did not change.
