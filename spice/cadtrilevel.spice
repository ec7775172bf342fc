.subckt cadtrilevel inp inn refp refn vcm ibias clk enable ready dp dn vdda vddd vss

* SEQUENCER AND CLOCKS
xseq clk enable run rst ready vddd vss seq
xrst rst ph1 rsta rstb vddd vss rstdrv
xclk clk run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cclk vddd vss clkgen

* BIAS
xbias ibias enable vdda vss vbp vbpc vbnc vbn bias

* LOOP FILTER
xint1 inp inn x1p x1n vg1p vg1n sp spb sn snb sz szb refp refn vcm vdda vss
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rsta rstb integ1
xint2 x1p x1n x2p x2n vg2p vg2n refn vcm vdda vss
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rsta rstb integ2

* TRI-LEVEL QUANTIZER
* The second summing array takes its inputs swapped, so its comparator asserts dn for y < -1/2.
xsum1 inp inn x1p x1n x2p x2n refp refn vcm sum1p sum1n ph1 ph1b ph2 ph2b vdda vss ffsum
xsum2 inn inp x1n x1p x2n x2p refp refn vcm sum2p sum2n ph1 ph1b ph2 ph2b vdda vss ffsum
xcmp1 sum1p sum1n cclk rsta dp vdda vss comp
xcmp2 sum2p sum2n cclk rsta dn vdda vss comp

* DAC DRIVER
xdac dp dn ph1 ph2 sp spb sn snb sz szb vddd vss dacdrv

* WIRE LOAD ESTIMATE
cwinp inp vss 50f
cwinn inn vss 50f
cwx1p x1p vss 40f
cwx1n x1n vss 40f
cwx2p x2p vss 30f
cwx2n x2n vss 30f
.ends
