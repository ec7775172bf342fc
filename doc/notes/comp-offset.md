# Comparator offset bench

We measure the input-referred offset of one comparator (the comp_offset testbench) by bisection at 0.9 V common mode. The input source model is the one of the comp bench: both summing-node top plates are reset to the source through a bench switch and float on 0.5 pF while the comparator fires. Only the ports of comp are driven, so the testbench does not depend on the internal clocking of the block.

Every decision is a transient of its own, 20 ns long, started from the operating point with clk low and clr high, so no decision is remembered from the one before. clr falls at 1 ns, the bench switch opens at 3 ns, clk rises at 5 ns and q is read 14.5 ns after the edge. The trip point is bracketed at ±40 mV and halved 14 times, which leaves 4.9 uV. Six more decisions at 0.05, 0.5 and 5 mV either side of the trip point must have the right sign, or the testbench prints `monotonic = 0` and the sweep drops the sample. With `transfer=1` it takes 20 points from 10 uV to 10 mV either side instead and echoes every decision.

Note that ngspice keeps a vector made by `let` in the plot that was current, and a new transient makes a new plot current. The testbench therefore reads q, moves back to the const plot and destroys the transient plots after every decision.

## Step size

The decision of a small input depends on the transient step limit. We ran the 20-point transfer at tt without mismatch (schematic) for six limits.

| step limit (ns) | trip point (uV) | transfer | CPU (s) |
|---|---|---|---|
| 0.1 | -5027 | not monotonic, trip + 10 mV decides low | 2.41 |
| 0.08 | -7.3 | not monotonic, trip + 10 uV decides low | 2.69 |
| 0.07 | 2.4 | monotonic | 3.25 |
| 0.05 | 2.4 | monotonic | 4.07 |
| 0.02 | 2.4 | monotonic | 8.90 |
| 0.01 | 2.4 | monotonic | 15.41 |

At 0.1 ns the decision is inverted between about -5 and +5 mV, as found in an earlier attempt. We keep the limit at 0.02 ns, a quarter of the first one that failed. The same transfer over mismatch samples 1 to 4 was monotonic at every limit below, and the trip points moved by at most 25 uV.

| sample | 0.02 ns (mV) | 0.01 ns (mV) | 0.005 ns (mV) |
|---|---|---|---|
| 1 | -5.4858 | -5.4858 | -5.4858 |
| 2 | -3.0835 | -3.0640 | -3.0591 |
| 3 | 5.4126 | 5.4321 | 5.4321 |
| 4 | -1.3501 | -1.3257 | -1.3208 |

## Cost

One sample takes 22 transients. With 30 ns transients a sample took about 7.6 CPU s, and the trip points were the same as with the 20 ns kept now. The CPU time of every sample of the sweep is in the comparator offset record.

## Which devices set the offset

With the StrongARM at its first sizes (input pair 4/0.6 lvt, cross-coupled NMOS and PMOS 2/0.15), the sweep gave a mean of -1.951 mV, a sigma of 5.692 mV and 19.028 mV for abs(mean) + 3 sigma, which misses the comparator budget of 15 mV in the Blocks section of the architecture document (`make comp-offset`, schematic).

To split this figure we ran the same deck with the same 30 seeds on copies of the cell under build/, with mismatch kept in one group of devices only (tt, 0.9 V common mode, schematic, ngspice run directly). Every other device was given `mult=1e12`. In the kit's models for these devices `mult` enters only the mismatch term, so the circuit is unchanged and every device still takes its own draw in the same order.

| mismatch kept in | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|
| every device | -1.951 | 5.692 | 19.03 |
| input pair | -2.179 | 4.481 | 15.62 |
| cross-coupled NMOS and PMOS | 0.216 | 2.061 | 6.40 |
| reset devices | 0.014 | 0.068 | 0.22 |
| every other device (tail, clock, inverters, SR latch) | -0.015 | 0.070 | 0.23 |

The input pair dominates. The pair and cross-coupled offsets of each sample add up to the full offset within 0.22 mV, and the two offsets happen to be correlated (0.42) over these 30 seeds, which is why the full sigma is above the root sum of squares of the two.

## Sizing

The offset of each group scales with one over the square root of its gate area, and the fixed seeds keep the draws of every sample. Scaling the two groups of the table above predicted 11.5 mV with the pair area tripled and the cross-coupled area doubled, and 10.4 mV with the pair area four times larger and the same cross-coupled devices. We kept the pair lvt and long, because an 8/0.3 pair gave every decision the wrong sign at ff_hot with 1.15 V common mode (see the earlier note on the comparator input pair). The cross-coupled devices were made wider rather than longer, which makes them stronger against the pair.

| device | before | now |
|---|---|---|
| xinput_a, xinput_b (lvt) | 4/0.6 | 8/0.9 |
| xcross_na, xcross_nb | 2/0.15 | 4/0.15 |
| xcross_pa, xcross_pb | 2/0.15 | 4/0.15 |
| tail and reset devices | unchanged | unchanged |

Two sizings were run in full (`make comp-offset` at tt, 30 samples, schematic). Both meet the budget, and both came in below the area prediction.

| input pair | cross-coupled | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) | monotonic |
|---|---|---|---|---|---|
| 8/1.2 | 4/0.15 | -0.922 | 2.934 | 9.72 | 30 of 30 |
| 8/0.9 | 4/0.15 | -1.121 | 3.237 | 10.83 | 30 of 30 |

We kept 8/0.9. The 8/1.2 pair took 4.47 ns to decide 1 mV at ss_cold with 0.65 V common mode, against 3.96 ns before, which leaves little of the 5 ns budget, and it loads the summing node with about 19 fF more than 8/0.9 after the decision. No sizing failed.

## Decision time and sign

The 0.9 V column is the comp bench (`signoff sim signoff/cadtrilevel.toml comp --corner C`, schematic). The 0.65 V and 1.15 V columns are copies of the same generated deck with only the common mode changed, run by ngspice directly (schematic). Every case gave `sign_ok = 1`.

| corner | 0.65 V (ns) | 0.9 V (ns) | 1.15 V (ns) | 0.9 V before (ns) |
|---|---|---|---|---|
| tt | 2.20 | 1.24 | 1.11 | 1.15 |
| ss_cold | 4.04 | 1.92 | 1.67 | 1.87 |
| ff_hot | 1.75 | 1.06 | 0.93 | 0.96 |

At ff_hot with 1.15 V common mode, the same copy with ±4 mV also decided both signs correctly (0.92 ns).

## Power-down current

The pd bench at ff_hot (`signoff sim signoff/cadtrilevel.toml pd --corner ff_hot`, schematic) gives 1.55 nA from VDDA, against 1.53 nA with the previous sizes. The cross-coupled PMOS devices stay standard threshold, because out_a and out_b are precharged to vdda while clk is low and they see no drain voltage. With the comparator fault patch applied, the same run gives 791 nA, so that fault still fails pd_current.

## Input capacitance

The capacitance seen at inp was taken from a 1 MHz AC run at tt with both inputs at 0.9 V and clr low (schematic). With clk low the tail is off and the pair is nearly cut off. With clk high the operating point has the latch decided and the pair fully on, which is the load the summing array sees after the decision.

| input pair | clk low (fF) | clk high (fF) |
|---|---|---|
| 4/0.6 | 4.9 | 19.5 |
| 8/0.9 | 12.6 | 57.7 |
| 8/1.2 | 15.6 | 76.5 |

The summing array holds about 400 fF per side (100 fF unit), so the comparator adds about 8 fF while the sum settles and about 38 fF after the decision. This load attenuates the signal and the threshold charge alike, so it does not move the thresholds, but the comparator offset referred to the summing-array inputs grows by about 2%. Kickback onto the summing nodes was not measured, and the top-level benches were not run with the new sizes.

## Resize taken out

The resized StrongARM (8/0.9 pair, 4/0.15 cross-coupled devices) met the budget but moved the wake rows. Its input capacitance is about three times larger (see above), which is the likely path through the summing arrays, but that was not isolated. The wake bench at tt with ENABLE at phase 0.48 gave READY minus settled of -7.791 us with the resized comparator and 7.834 us with the earlier one, everything else equal (`signoff sim signoff/cadtrilevel.toml wake`, extracted integ1). The earlier one also met both wake rows at ss_cold and tt at both phases. The comparator is back at 4/0.6 and 2/0.15, the offset row stands at 19.0 mV in the pending list, and a resize that keeps the wake rows is the next step.

The resize was tried again on the charge-held code latch, before its capture flag was added (note Code latch flips), and the wake rows missed in the same way: READY minus settled was -7.791 us at tt and -3.884 us at ss_cold with ENABLE at phase 0.48, and ff_hot met them (`signoff sim signoff/cadtrilevel.toml wake --at enable_phase=0.48,0.52`, extracted integ1). So the miss does not come from the code latch. The wake figure split by signal at tt puts it in the second integrator: the common mode of x2 rose by 24 mV over the first clocks after ENABLE and settled within 10 mV only 21.5 us after it, while x1, the first virtual ground and the tail of ota1 settled within 2 to 6 us, as they do with the 4/0.6 pair. A likely path, not measured, is the channel charge of the larger pair, which it draws from the summing nodes each time it evaluates while the summing bottom plates still hang on x1, x2 and the input, a common-mode kick into both OTA outputs every clock. Why only x2 keeps it for so long was not found; ota2's common-mode loop is the next thing to look at.

## Kickback against the CMFB sample

The comparators evaluate while the late phase 1 still ties the summing arrays to x1 and x2, and so also to the CMFB capacitors of both OTAs. We ran the wake bench at tt with ENABLE at phase 0.48 once with each StrongARM (extracted integ1, a copy of the wake deck that saves cclk, ph1, x1, x2 and the cmc node of ota2, 40 us, ngspice run through `signoff sim`), and read the common-mode steps from 2 ns before each cclk rise to the fall of the late phase 1, which comes 1.2 to 2.8 ns after cclk closes. The five clocks after the reset release give:

| StrongARM | x2 common mode per clock (mV) | mean (mV) | x1 common mode, mean (mV) | ota2 cmc, mean (mV) |
|---|---|---|---|---|
| 4/0.6 pair, 2/0.15 cross-coupled | -0.47 to +5.41 | +0.83 | -1.94 | -0.15 |
| 8/0.9 pair, 4/0.15 cross-coupled | +0.29 to +11.57 | +7.94 | -0.92 | +3.36 |

With the larger pair every evaluation lifts the common mode of x2 by about 8 mV inside the comparator window, and ota2's cmc follows it by 3.4 mV, so the kick reaches the CMFB sample of ota2 before phase 1 ends. With the present pair the same window moves x2 by less than 1 mV on average. This is the path of the wake miss with the larger pair: x2, with its 0.25 pF sampling and 0.5 pF integrating capacitors, is the lightest node that the summing arrays hang on. x1 sees about 2 mV with either pair. No circuit change was made here. Ending the late phase 1 before cclk rises, or buffering the summing arrays from x2, are the candidates for a comparator with a larger pair.
