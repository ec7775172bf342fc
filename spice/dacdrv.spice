.subckt dacdrv dp dn ph1 ph2 sp spb sn snb sz szb vddd vss

* CODE INVERTERS
xdpb_p dpb dp vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpb_n dpb dp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnb_p dnb dn vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnb_n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ZERO CODE
* dp and dn settle before ph2 rises, so the decode is kept off the ph2 path and only
* ph2 itself opens a reference switch. Equal codes (zero, or both set after a wake-up)
* select VCM.
xkeep_pa keep_p dp vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_pb keep_p dnb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_na keep_p dp keep_p_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_nb keep_p_stack dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_pc keep_n dn vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_pd keep_n dpb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_nc keep_n dn keep_n_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_nd keep_n_stack dpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE SELECT
* Active-low requests, one NAND3 for each reference and an AOI for VCM.
xselp_pa selp_b ph2 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp_pb selp_b dp vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp_pc selp_b dnb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp_na selp_b ph2 selp_m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselp_nb selp_m1 dp selp_m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselp_nc selp_m2 dnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xseln_pa seln_b ph2 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln_pb seln_b dn vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln_pc seln_b dpb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln_na seln_b ph2 seln_m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xseln_nb seln_m1 dn seln_m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xseln_nc seln_m2 dpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselz_p1 selz_m1 ph1 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselz_pa selz_b ph2 selz_m1 vddd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselz_pb selz_b keep_p selz_m1 vddd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselz_pc selz_b keep_n selz_m1 vddd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselz_n1 selz_b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselz_na selz_b ph2 selz_m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselz_nb selz_m2 keep_p selz_m3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselz_nc selz_m3 keep_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* OUTPUT DRIVERS
* Each request drives its output through a pass gate and its complement through an
* inverter of matching delay, so the pair switches together.
xdrive_sp selp_b sp spb vddd vss dacdrv_out
xdrive_sn seln_b sn snb vddd vss dacdrv_out
xdrive_sz selz_b sz szb vddd vss dacdrv_out

* WIRE LOAD ESTIMATE
cw_sp sp vss 15f
cw_spb spb vss 15f
cw_sn sn vss 15f
cw_snb snb vss 15f
cw_sz sz vss 15f
cw_szb szb vss 15f
.ends

.subckt dacdrv_out reqb out outb vddd vss
xmatch_p matched vss reqb vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_n matched vddd reqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit_p req reqb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsplit_n req reqb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xout_p out matched vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_n out matched vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutb_p outb req vddd vddd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutb_n outb req vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
