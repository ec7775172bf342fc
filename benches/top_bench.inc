* KLU and tolerances a little looser than the defaults cut the CPU time of a 100 us run at tt
* by a quarter and gave the same codes as a run with the defaults and finer steps. The decks that
* convert for a millisecond allow steps of 200 ns, because the phases are still for most of each
* half period.
.option klu reltol=2e-3 vntol=1e-5 abstol=1e-10

* TOP LEVEL
.include $ROOT/spice/cadtrilevel.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_src 0 1.35
rrefp refp_src refp 10
crefp refp 0 100n
vrefn refn_src 0 0.45
rrefn refn_src refn 10
crefn refn 0 100n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 100n

* BIAS CURRENT
* The source is gated with ENABLE and returns to VDDA, so any current through the pin counts.
ibias vdda ibias pwl(0 0 {t_enable} 0 {t_enable+2n} 5u)
ribias vdda ibias 10meg

* CLOCK AND ENABLE
* CLK has 2 ns edges drawn as four pieces, then a corner every 2 ns from 3 to 47 ns after the
* start of each edge. The corners hold the steps to 1.07 ns or less (diagnostic runs at tt and
* ss_cold) while the sequencer flops switch and the clock generator and rstdrv make their edges,
* 2 to 43 ns after the CLK edges (ph2 rises up to 42.6 ns after the CLK fall at ss_cold). With one straight ramp the
* first cut's comparators set DP and DN together in 17 of 322 clocks of the sine run at tt, and
* single steps of 3.4 ns across the rise of phase 1 flipped the release latch of rstdrv.
* The repeated pattern starts 400 ns before the rising edge, in the still end of phase 2, because
* ngspice drops the corners that follow the wrap of a repeating PWL in about one clock in four.
* With the wrap just before the edge, a step after it crossed the start of the edge and once lost a
* whole clock period (note Lost clock period), and the first short step after it flipped the rstdrv
* latch (note Transistor records on the 1.5 pF integrator). 400 ns is two of the longest steps, so
* the step after the wrap ends before the edge, where the corners are kept.
vclk clk_src 0 pwl(0 0 400n 0 400.5n {0.25*vddd} 401n {0.5*vddd} 401.5n {0.75*vddd} 402n {vddd}
+ 403n {vddd} 405n {vddd} 407n {vddd} 409n {vddd} 411n {vddd} 413n {vddd} 415n {vddd} 417n {vddd}
+ 419n {vddd} 421n {vddd} 423n {vddd} 425n {vddd} 427n {vddd} 429n {vddd} 431n {vddd} 433n {vddd}
+ 435n {vddd} 437n {vddd} 439n {vddd} 441n {vddd} 443n {vddd} 445n {vddd} 447n {vddd}
+ 2353.125n {vddd} 2353.625n {0.75*vddd} 2354.125n {0.5*vddd} 2354.625n {0.25*vddd} 2355.125n 0
+ 2356.125n 0 2358.125n 0 2360.125n 0 2362.125n 0 2364.125n 0 2366.125n 0 2368.125n 0 2370.125n 0
+ 2372.125n 0 2374.125n 0 2376.125n 0 2378.125n 0 2380.125n 0 2382.125n 0 2384.125n 0 2386.125n 0
+ 2388.125n 0 2390.125n 0 2392.125n 0 2394.125n 0 2396.125n 0 2398.125n 0 2400.125n 0 3906.25n 0) r=0 td={t_clock-400n}
rclk clk_src clk 100
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vddd})
renable enable_src enable 100

* REFP current into the macro
vrefp_in refp refp_pin 0
xdut inp inn refp_pin refn vcm ibias clk enable ready dp dn vdda vddd 0 cadtrilevel

* PIN LOADS
cready ready 0 50f
cdp dp 0 50f
cdn dn 0 50f
