With the first ota1 replica trim (tail 22.7/10), cmc sat within 2.5 mV of cmcref at DC at every corner, but the wake bench on the extracted integ1 still missed at tt with ENABLE at phase 0.48: ready_us = 21.541 and settle_margin_us = -7.791 (`signoff sim signoff/cadtrilevel.toml wake --corner tt --at enable_phase=0.48,0.52`). tt at phase 0.52, ss_cold and ff_hot met with 7.8 us of margin or more.

The charge of the refresh switches lifts the clocked ota1 output common mode 6 to 10 mV above vcm, where the reset holds it. integ2 samples that common mode, so x2 also settled 5.7 mV above vcm and dipped 10.3 mV below its final value one clock after READY, just outside the 10 mV band.

The replica tail is now 23.2/10, which sets cmcref 4.5 to 7.7 mV above the DC balance point. Every wake run then keeps x1 within 5.7 mV and x2 within 4.4 mV of their final values, and the margin is 7.8 us or more at every corner and phase.
