.subckt ffsum up un x1p x1n x2p x2n refp refn vcm sp sn ph1 ph1b ph2 ph2b vdda vss

* Weights u : x1 : x2 : threshold = 1 : 1.56 : 0.92 : 0.5 on a 100 fF unit (python -m cadtrilevel.ntf).
* Top plates are reset to VCM in phase 2 and float in phase 1, when the bottom plates move from VCM
* to their inputs. The comparator fires on the falling edge of ph1e with the sum on sp - sn.
* The threshold plates step to REFN on this side and REFP on the other, which subtracts half a
* full scale. The second array gets the inputs swapped and so decides y < -1/2.

* INPUT
xcup sp bup sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xsup up bup ph1 ph1b vdda vss tgate_small
xrup vcm bup ph2 ph2b vdda vss tgate_small
xcun sn bun sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xsun un bun ph1 ph1b vdda vss tgate_small
xrun vcm bun ph2 ph2b vdda vss tgate_small

* FIRST INTEGRATOR
xc1p sp b1p sky130_fd_pr__cap_mim_m3_1 w=8.83 l=8.83
xs1p x1p b1p ph1 ph1b vdda vss tgate_small
xr1p vcm b1p ph2 ph2b vdda vss tgate_small
xc1n sn b1n sky130_fd_pr__cap_mim_m3_1 w=8.83 l=8.83
xs1n x1n b1n ph1 ph1b vdda vss tgate_small
xr1n vcm b1n ph2 ph2b vdda vss tgate_small

* SECOND INTEGRATOR
xc2p sp b2p sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
xs2p x2p b2p ph1 ph1b vdda vss tgate_small
xr2p vcm b2p ph2 ph2b vdda vss tgate_small
xc2n sn b2n sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
xs2n x2n b2n ph1 ph1b vdda vss tgate_small
xr2n vcm b2n ph2 ph2b vdda vss tgate_small

* THRESHOLD
xctp sp btp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xstp refn btp ph1 vss nswitch
xrtp vcm btp ph2 ph2b vdda vss tgate_small
xctn sn btn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xstn refp btn ph1b vdda pswitch
xrtn vcm btn ph2 ph2b vdda vss tgate_small

* TOP-PLATE RESET
xtsp vcm sp ph2 ph2b vdda vss tgate_small
xtsn vcm sn ph2 ph2b vdda vss tgate_small

* WIRE LOAD ESTIMATE
cwsp sp vss 20f
cwsn sn vss 20f
.ends
