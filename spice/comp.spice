.subckt comp inp inn clk clr q vdda vss

* CLOCK
* The StrongARM runs on a NAND of clkb and a slow copy of it, so it starts one gate after clk
* rises and resets 5 to 10 ns after clk falls, long after the SR latch gate below has shut.
* The NAND can fall only once clkb is high, so that order holds even when the simulator
* covers both edges in one long step. At the reset edge the high output dips while the
* cross-coupled pair shares charge with its discharged drain node, and a latch still
* listening was set by that dip.
xclk_inv_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_inv_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET HOLD
* Long devices and 60 fF delay the rise of clkb_hold.
xhold_p1 hold_mid clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_n1 hold_mid clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_cap hold_mid vss sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xhold_p2 clkb_hold hold_mid vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_n2 clkb_hold hold_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STRONGARM CLOCK
xclk_late_pa clk_late clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_late_pb clk_late clkb_hold vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_late_na clk_late clkb clk_late_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_late_nb clk_late_stack clkb_hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STRONGARM LATCH
* The PMOS devices here are standard because they see no drain voltage while clk is low.
* Every PMOS from the output inverters on is hvt, because a short standard PMOS leaks
* about 57 nA/um at ff_hot and those devices are off with the full supply across them.
* The tail is a stack of two devices because the lvt pair is on while clk is low.
xtail tail clk_late tail_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail_stack tail_stack clk_late vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The input pair sets most of the offset, so it has three times the area of the 4/0.6 pair
* that missed the offset budget. It stays long, because an 8/0.3 pair outran the cross-coupled
* devices at ff_hot with 1.15 V common mode and gave every decision the wrong sign.
xinput_a fall_a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_b fall_b inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcross_na out_a out_b fall_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_nb out_b out_a fall_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pa out_a out_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pb out_b out_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
xlate_pga set_late shut set_gate vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_na set_late set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_nga set_late shut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_pb reset_gate reset_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_pgb reset_late shut reset_gate vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_nb reset_late reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_ngb reset_late shut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CAPTURE
* Once the SR latch holds the StrongARM decision, shut closes the latch gate for the rest of
* the window. A StrongARM that flips after its decision is then not heard. With the gate
* open for the whole window, the dc bench at ss_cold saw the latched StrongARM jump to the
* other state in one 18 ns step of the simulator and set DP and DN together. The capture
* flag is taken from the latch state itself, so the gate shuts only after the latch has
* followed the decision.
xagree_pa agree_m set_late vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xagree_pb agree_m keep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xagree_pc agree_b reset_late agree_m vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xagree_pd agree_b keep_b agree_m vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xagree_na agree_b set_late agree_set vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xagree_nb agree_set keep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xagree_nc agree_b reset_late agree_reset vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xagree_nd agree_reset keep_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xagree_inv_p agree agree_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xagree_inv_n agree agree_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CAPTURE FLAG
xflag_pa flag_b clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_pb flag_m agree vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflag_pc flag_b flag flag_m vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflag_na flag_b clk flag_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_nb flag_n agree vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_nc flag_n flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_inv_p flag flag_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_inv_n flag flag_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LATCH GATE
xshut_pa shut clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshut_pb shut flag_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshut_na shut clk shut_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshut_nb shut_n flag_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
