A quarter-width CMFB replica for ota1 (source 10/10, cascodes 5/1 and 2.5/1, tail 11.5/10, sink 3.875/20, control 0.8/10) put cmcref 43 to 64 mV above the level at which the drawn OTA balances (DC point of the extracted integ1 with a stand-alone replica, all three corners). The quarter-width sink and control devices lose current to the narrow-width shift, and the loss changes with the corner. Trimming the sink and control widths brought tt to zero, but ss_cold and ff_hot then stayed 16 mV apart at best (sink 4.2/20, control 1.6/20) and 28 mV apart with a 1.1/10 control device.

We now copy one drawn finger of each device, so the replica is half of one side of ota1 and draws 5.5 uA instead of 2.8 uA. With the final trim the same DC point spreads by 3.2 mV over the three corners.
