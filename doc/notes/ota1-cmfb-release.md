In the clocked ota1 transient at ss_cold the output common mode fell 48 mV when reset was released and took several clocks to recover. The control sinks (5.5/20) loaded cmc with 1.25 pF, so Cc passed only a quarter of the output step to cmc and the outputs had to move four times as far as cmc needed. The control sinks are now 3.2/10 and Cr is half of Cc, and the same run moves by 14 mV and stays within 10 mV of its final value.

With integ1 drawn, the wake bench showed a second fault of the same kind. The preset and the refresh held cmc at vbn, while the ota1 sinks balance the sources with cmc 15 to 20 mV above vbn (DC point of the extracted integ1 in the ota1 bench), so during reset the output common mode sat far from its final value and the virtual grounds stepped at release. ota1 now has the replica reference of ota2. A copy of one drawn finger of each half-circuit device (source 20/10, PMOS cascode 10/1, NMOS cascode 5/1, tail 23.2/10, sink 7.75/20, control 1.6/10) closes its control gate through the cascodes and drives cmcref, and the preset switch and the ph2 refresh of Cr take cmcref in place of vbn.

The replica sits beside the OTA core in the integ1 layout and draws 5.5 uA (ota1 bench idd_ua, 28.74 to 34.23 uA at tt, 27.91 to 33.27 uA at ss_cold and 29.27 to 34.85 uA at ff_hot, extracted). At 1.8 V that is 9.9 uW, and the power bench gives active_uw = 87.25 uW at tt against 300 uW (`signoff sim signoff/cadtrilevel.toml power --corner tt`, extracted integ1).

The tail is 0.2 um wider than the drawn tail finger, so cmcref sits a few mV above the DC balance point. This takes up the charge of the refresh switches, which lifted the clocked output common mode 6 to 10 mV above vcm with a replica centred at DC. The table gives the DC point of the ota1 bench with the servo on cmcref, read from the extracted netlist of `signoff sim signoff/cadtrilevel.toml ota1 --corner C` in a copy of the bench under build/.

| corner | cmc - cmcref (mV) | cmc - vbn (mV) | output common mode - vcm (mV) |
|---|---|---|---|
| tt | -6.0 | 19.2 | -6.4 |
| ss_cold | -7.7 | 15.0 | -7.4 |
| ff_hot | -4.5 | 19.8 | -3.1 |

The schematic first wrote the sinks and control devices as single wide devices, while the layout and the replica use 7.75 um and 1.6 um fingers, and the narrow fingers carry less current. The same DC point then read -27.9, -32.5 and -22.4 mV on the schematic. ota1 is now written as its drawn fingers, and the schematic reads -6.0, -7.7 and -4.5 mV at tt, ss_cold and ff_hot, the extracted figures within 0.1 mV (operating point of the ota1 bench on the schematic cells). LVS still matches (`signoff run signoff/integ1.toml`, SIGNOFF PASS).

The ota1 bench on the extracted integ1 (`signoff sim signoff/cadtrilevel.toml ota1 --corner C`) gives:

| corner | gain_db | pm_deg | cm_pm_deg | idd_ua |
|---|---|---|---|---|
| tt | 74.06 | 86.1 | 87.0 | 34.23 |
| ss_cold | 73.40 | 90.7 | 87.4 | 33.27 |
| ff_hot | 71.34 | 84.8 | 87.0 | 34.85 |

The gain at ff_hot fell from 71.85 dB because the outputs now sit at vcm in the bench rather than 21 mV above it.

The DC bench with the replica in place gives mean_fs = 0.5 and error_pct_fs = 0 at dc_fs = 0.5, with x1 peaking at 1.070 V (`signoff sim signoff/cadtrilevel.toml dc --corner tt --at dc_fs=0.5`, extracted integ1, 389 cpu_s).

With the 1.5 pF units of the SNDR margin work the refresh lifts the clocked common mode less, and the 23.2 um tail left x1 stepping by up to 10.1 mV at the reset release. The tail is now 22.87 um, which brings every step within 5 mV at every corner and crossing (note Wake: the common-mode step at the reset release).
