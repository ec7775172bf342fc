.subckt comp inp inn clk clr q vdda vss

* CLOCK
* The StrongARM runs on a copy of clk two gates late, and the SR latch inputs are gated by clk
* itself, so the latch stops listening before the StrongARM starts its reset. At the reset
* edge the high output dips while the cross-coupled pair shares charge with its discharged
* drain node, and that dip set the latch after a clean decision.
xclk_inv_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_inv_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk_late_p clk_late clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_late_n clk_late clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM LATCH
* The PMOS devices here are standard because they see no drain voltage while clk is low.
* Every PMOS from the output inverters on is hvt, because a short standard PMOS leaks
* about 57 nA/um at ff_hot and those devices are off with the full supply across them.
* The tail is a stack of two devices because the lvt pair is on while clk is low.
xtail tail clk_late tail_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail_stack tail_stack clk_late vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The pair is long and narrow. A 8/0.3 pair outran the cross-coupled devices at ff_hot
* with 1.15 V common mode and gave every decision the wrong sign.
xinput_a fall_a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_b fall_b inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_na out_a out_b fall_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_nb out_b out_a fall_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pa out_a out_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pb out_b out_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* The internal nodes are precharged as well as the outputs, so no memory of the last
* decision is left on the input-pair drains to shift the next one.
xreset_oa out_a clk_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_ob out_b clk_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_fa fall_a clk_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_fb fall_b clk_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* Both latch outputs see the same load, because any imbalance here is a systematic offset.
xsense_pa set out_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_na set out_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_pb reset out_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_nb reset out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ISOLATION
* Two more inverters keep the state of the SR latch off the StrongARM outputs. With the
* latch driven directly, its state loaded out_a and out_b unequally and gave 1 to 3 mV
* of hysteresis at 1.15 V common mode.
xisolate_pa set_b set vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate_na set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisolate_pb reset_b reset vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate_nb reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlate_pa set_gate set_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_pga set_late clkb set_gate vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_na set_late set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_nga set_late clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_pb reset_gate reset_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_pgb reset_late clkb reset_gate vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_nb reset_late reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_ngb reset_late clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* clr is a third input on the q side, so it overrides a decision taken while the
* integrators are still held in reset.
xkeep_p1 keep_m1 reset_late vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeep_p2 keep_m2 clr keep_m1 vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeep_p3 keep keep_b keep_m2 vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeep_n1 keep reset_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep_n2 keep clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep_n3 keep keep_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeepb_p1 keepb_m set_late vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeepb_p2 keep_b keep keepb_m vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeepb_n1 keep_b set_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeepb_n2 keep_b keep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFER
xbuf_p keep_n keep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n keep_n keep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_p q keep_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_n q keep_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRE LOAD ESTIMATE
cw_out_a out_a vss 2f
cw_out_b out_b vss 2f
cw_q q vss 10f
.ends
