The wake bench at ff_hot gave READY at 17.5 us but the integrators settled only at 21.4 us, so the wake row read 21.4 us against 20 us and READY came one clock too early (schematic, first full signoff run). The CMFB of ota2 was preset and refreshed from vbn, while its sinks balance the sources with cmc 12 mV below vbn at ff_hot and 11 mV above it at ss_cold (DC point of ota2 alone). The outputs therefore settled 9 to 17 mV from vcm, where the reset holds them, and at release the CMFB node moved its gate charge onto Cc, which made the step 1.6 times the offset (23 mV at ff_hot).

The preset and the refresh now take cmc from a replica of the ota2 half-circuit (see the OTA note), so the output common mode settles within 4 mV of vcm and within 6 mV of its final value from the release on. The same bench (`signoff sim signoff/cadtrilevel.toml wake`, schematic) now settles before the reset is released and gives READY minus settled of 7.8 us with ENABLE at phase 0.48 and 11.7 us at 0.52 at tt, ss_cold and ff_hot, with the sequence unchanged.

With integ1 drawn and its extracted netlist in the wake bench, the row misses again at ff_hot (21.4 us, READY minus settled -3.9 us, `signoff sim` at enable_phase 0.52). ota2 settles within 1.9 us of the release, but ota1 now sits 36 mV from its final common mode during reset and the first virtual grounds step by 17.6 mV at release. The next fix is the replica reference of ota2 applied to ota1.

The preset and the refresh of ota1 now take their level from a replica too (see the OTA note). During reset the ota1 outputs are held at vcm, and the clocked output common mode now settles within 6 mV of vcm, so the release moves neither integrator far. With the extracted integ1, every common mode that the wake bench judges stays inside its 10 mV band from the first clock after ENABLE, and READY comes 7.8 or 11.7 us after the integrators have settled. The figures come from `signoff sim signoff/cadtrilevel.toml wake --corner C --at enable_phase=0.48,0.52` (extracted integ1, schematic elsewhere).

| corner | enable_phase | ready_us | settle_margin_us | largest x1 / x2 / vg1 common-mode distance from final (mV) |
|---|---|---|---|---|
| tt | 0.48 | 13.751 | 7.834 | 5.4 / 3.3 / 4.7 |
| tt | 0.52 | 17.501 | 11.740 | 4.3 / 3.3 / 4.3 |
| ss_cold | 0.48 | 13.751 | 7.835 | 5.7 / 3.7 / 4.7 |
| ss_cold | 0.52 | 17.501 | 11.741 | 5.2 / 4.4 / 5.0 |
| ff_hot | 0.48 | 13.750 | 7.834 | 3.5 / 0.5 / 3.5 |
| ff_hot | 0.52 | 17.500 | 11.740 | 3.4 / 0.6 / 3.6 |

The distances are taken from the wake.txt of the same runs at the end of every phase 2 after ENABLE, against the mean of the last three samples, which is how the bench judges settling. A first trim of the replica, centred on the DC balance point, still missed at tt with ENABLE at phase 0.48 (doc/notes/ota1-cmfb-replica-trim.md).
