The wake bench at ff_hot gives READY at 17.5 us but the integrators settled only at 21.4 us, so the wake row reads 21.4 us against 20 us and READY comes one clock too early (schematic, first full signoff run). The second OTA's output common mode steps by about 23 mV when the reset is released at ff_hot and needs one more clock to come within 10 mV. This is not mended yet and stands in signoff/pending. A smaller CMFB step at release, or a reset released one clock earlier with READY two clocks after it, are the two fixes to try.
