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

* BIAS
ibias vdda ibias 5u
ribias vdda ibias 10meg
venable enable 0 {vddd}
xbias ibias enable vdda 0 vbp vbpc vbnc vbn bias

* CLOCKS AND RESET
* CLK rises at 0.5 us + k * period; the reset covers the first two clocks.
vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n {period/2-2n} {period})
rclk clk_src clk 100
vrun run 0 {vddd}
xclk clk run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cclk vddd 0 clkgen
vrst rst_src 0 pwl(0 {vddd} {0.5u+2*period} {vddd} {0.5u+2*period+2n} 0)
rrst rst_src rst 100
xrst rst ph1 rsta rstb vddd 0 rstdrv

* DAC DRIVER AND FIRST INTEGRATOR
xdac dp dn ph1 ph2 sp spb sn snb sz szb vddd 0 dacdrv
xint inp inn x1p x1n vgp vgn sp spb sn snb sz szb refp refn vcm vdda 0
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rsta rstb integ1

* NEXT STAGE
* Cs2 and the two summing arrays as seen from x1
cloadp x1p 0 0.6p
cloadn x1n 0 0.6p
