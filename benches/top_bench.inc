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
* CLK has 2 ns edges drawn as four pieces and a flat piece of 1 ns, which keeps the steps short
* while the sequencer flops and the clock generator switch. With one straight ramp the first
* cut's comparators set DP and DN together in 17 of 322 clocks of the sine run at tt.
* The rising edge starts 10 ns into the repeated pattern, because ngspice drops the first corners
* after the wrap of a repeating PWL in about one clock in four. One step of up to 13 ns then
* crossed the start of the edge, and once it flipped the retiming flop of the clock generator,
* which lost a whole clock period (note Lost clock period).
vclk clk_src 0 pwl(0 0 10n 0 10.5n {0.25*vddd} 11n {0.5*vddd} 11.5n {0.75*vddd} 12n {vddd} 13n {vddd}
+ 1963.125n {vddd} 1963.625n {0.75*vddd} 1964.125n {0.5*vddd} 1964.625n {0.25*vddd}
+ 1965.125n 0 1966.125n 0 3906.25n 0) r=0 td={t_clock-10n}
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
