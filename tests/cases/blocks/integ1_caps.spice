* integ1, extracted by Magic
.subckt integ1 inp inn outp outn vgp vgn vss
X0 xota_foldp vgn xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=7.5 pd=25.6 as=7.5 ps=25.6 w=25 l=1.35
X1 tpp bsp sky130_fd_pr__cap_mim_m3_1 l=15.81 w=15.81
X2 tpp bsp sky130_fd_pr__cap_mim_m3_1 l=15.81
+ w=15.81
X3 bsp tpp sky130_fd_pr__cap_mim_m3_1 l=15.81 w=15.81
X4 vgn outp sky130_fd_pr__cap_mim_m3_1 l=15.81 w=15.81
X5 tpp vgn ph2e vss sky130_fd_pr__nfet_01v8_lvt ad=2.4 pd=9.2 as=2.4 ps=9.2 w=4 l=0.15
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.81 w=15.81
X7 outp xota_cmc sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 tpp bsp 4.03207e-14
.ends
.subckt other a b
X0 tpp bsp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
