# DAC driver

The DAC driver (spice/dacdrv.spice) selects REFP, REFN or VCM for the Cd1 bottom plates from the comparator code and the phases.

| port | dir | description |
|---|---|---|
| dp, dn | in | comparator outputs, +1 and -1 |
| ph1, ph2 | in | late phases |
| sp, spb | out | REFP on the positive plate and REFN on the negative plate, with complement |
| sn, snb | out | the reverse, with complement |
| sz, szb | out | both plates to VCM, with complement |
| vddd, vss | supply | |

## Operation

The code is decoded first, without ph2, because dp and dn settle before ph2 rises. sp is high while ph2 is high, dp is high and dn is low, and sn is the mirror image. sz is high during ph1 and during ph2 when the code is zero or both comparator outputs are set, as they can be after a wake-up. In the non-overlap gaps all three are low. Each output drives 0.3 pF through an inverter, and its complement is driven from the same request through a matching stage.

## Results

At tt and ss_cold, with ideal phases 20 ns apart and 0.3 pF on every output, no two of sp, sn and sz are ever high together. With dp = dn = 1, sp and sn stay below 25 uV and sz follows ph1 and ph2. The static supply current is 0.08 nA at tt and 1.0 nA at ff_hot from an operating point.
