# DC error split at ss_cold

The dc row read -0.30% FS at ss_cold with +0.5 FS (schematic, first full signoff run). We split it into three terms that add up exactly, because the loop keeps x1 bounded. With D(v) the x1 step of a clock with code v, the windowed code mean is D0/(D0 - D1), plus the windowed residual of the steps against D(v), minus the windowed sum of the x1 steps, all divided by D0 - D1.

- Block charge balance. The first integrator alone, driven with fixed codes, gives D0 and D1 (benches/dc_split.sp, post `measure.py split`). This term holds Cs1 against Cd1 with their parasitics, OTA gain, settling, charge injection, reference drop and offset together.
- Top-level residual. The x1 step of every clock of the top-level run against D(v) of its code, from a copy of the dc deck that also writes x1 and the sampled input. It holds what the block bench does not see, such as comparator kickback onto the sampled input, the loading of x1 by integ2 and the summing arrays, and late codes.
- x1 state over the window. The triangular window weighs the x1 steps, so a record whose x1 sits lower in the second half than in the first reads low. For an ideal periodic pattern this term is zero.

## Results

Schematic, ss_cold, +0.5 FS unless noted:

| term | size | run |
|---|---|---|
| block charge balance, +0.5 FS | -0.003% FS | dc_split, D0 = +0.25099 FS, D1 = -0.25102 FS, 24 cpu_s |
| block charge balance, -0.5 FS | +0.003% FS | dc_split at -0.5 FS, 21 cpu_s |
| block, with the top-level solver options | +0.0004% FS | dc_split with `klu reltol=2e-3 vntol=1e-5 abstol=1e-10`, 17 cpu_s |
| top-level residual | +0.006% FS (3e-5 FS per clock) | dc deck copy with x1 written, old and new ota2, 530 and 650 cpu_s |
| x1 state over the window | -0.30% to +0.01% FS | inferred for the signoff run, +0.003% and +0.010% in the two copies |
| total, signoff run of the first cut | -0.297% FS | `signoff sim ... dc --corner ss_cold --at dc_fs=0.5`, 645 cpu_s |
| total, same circuit, only more vectors written | +0.012% FS | dc deck copy, old ota2, 530 cpu_s |
| total, ota2 with the CMFB replica | -0.006% FS | `signoff sim ... dc --corner ss_cold --at dc_fs=0.5`, 655 cpu_s |

The block errors at +0.5 and -0.5 FS are equal and opposite, so the charge balance is a gain error of -0.006% per FS with no offset. The two top-level totals of the same circuit differ only in the list of written vectors, and their code sequences part at the 27th code. At +0.5 FS the input sits exactly on a quantizer threshold, so the code pattern is chaotic against the simulator's step choices, and the x1 state over one 256-clock window decides the figure. The -0.30% FS was therefore that term, inferred from the two measured terms, and not a charge error of the circuit. A real-number model will agree with the transistor run only in the mean of many records or phases, not record by record.

## Not run

We did not split the block term further (ideal references, longer phases, an OTA with more gain, dummy switches), because the whole block term is 0.003% FS. The -0.5 FS top-level run at ss_cold waits for the comparator latch fix.
