clock generator phase widths from a 256 kHz clock

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND CLOCK
vdd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 0.2u 2n 2n 1.951u 3.90625u)
rclk clk_src clk 100
vrun run 0 pwl(0 0 1u 0 1.002u {vddd})

xdut clk run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cclk vddd 0 clkgen

* SWITCH LOADS
cph1 ph1 0 0.5p
cph1b ph1b 0 0.5p
cph2 ph2 0 0.5p
cph2b ph2b 0 0.5p
cph1e ph1e 0 0.3p
cph1eb ph1eb 0 0.3p
cph2e ph2e 0 0.3p
cph2eb ph2eb 0 0.3p

* COMPARATORS
* cclk drives both comparators in the modulator, and its waveform is written out for the
* hysteresis deck.
vdda vdda 0 {vdd}
vclr clr 0 0
vcmp_p cmp_p 0 0.95
vcmp_n cmp_n 0 0.85
xcmp1 cmp_p cmp_n cclk clr q1 vdda 0 comp
xcmp2 cmp_n cmp_p cclk clr q2 vdda 0 comp
cq1 q1 0 50f
cq2 q2 0 50f

* SHORT STEPS THROUGH THE RECORDED EDGE
* A breakpoint every 0.32 ns for 41 ns from the CLK fall that ends the second phase 1, so the
* recorded cclk pulse has its edges drawn finely.
vfine fine 0 pulse(0 1 9.9645u 0.32n 0.32n 0.32n 1.28n 32)
rfine fine 0 1

.csparam half = {vddd/2}

.control
set num_threads=1
save v(ph1) v(ph2) v(cclk)
tran 0.1n 14u 0 20n
wrdata cclk.txt v(cclk)

* PHASE WIDTHS
* The second phase 1 and phase 2 after run rises, clear of the start.
meas tran t_phase1_s trig v(ph1) val=$&half rise=2 targ v(ph1) val=$&half fall=2
meas tran t_phase2_s trig v(ph2) val=$&half rise=2 targ v(ph2) val=$&half fall=2
meas tran t_cclk_s trig v(cclk) val=$&half rise=2 targ v(cclk) val=$&half fall=2
.endc
.end
