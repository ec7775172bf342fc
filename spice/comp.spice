.subckt comp inp inn clk clr q vdda vss

* CLOCK
* The StrongARM runs on a copy of clk two gates late, and the code latch writers are gated by clk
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
* Two more inverters keep the state of the code latch off the StrongARM outputs. With the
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

* CODE LATCH
* keep is written by strong devices while the latch listens and held between decisions by a
* keeper that can source or sink only 2 to 4 uA against 50 fF. A NOR latch of strong gates
* flipped in the top-level benches when the simulator crossed the close of the window in one
* step of 0.5 to 3 ns, after the StrongARM had decided the right way. Here keep can move by at
* most 0.09 V per ns of step once the writers are off, so no step short of 10 ns takes it across
* the threshold; a 22 ns step did (note Code latch flips). clr cuts the set writer and pulls keep
* low itself, so it overrides a decision taken while the integrators are still held in reset.
xset_inv_p set_lateb set_late vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_inv_n set_lateb set_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_inv_p reset_lateb reset_late vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_inv_n reset_lateb reset_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Writers: three 4 um hvt PMOS in series and two 1.5 um NMOS, far stronger than the keeper.
* Both are cut once the latch holds the decision (done below).
xwrite_clr keep_m1 clr vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_held keep_m2 done keep_m1 vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_set keep set_lateb keep_m2 vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_reset keep reset_late keep_r vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwrite_open keep_r done_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwrite_cleared keep clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Keeper: keep_b is a plain inverter of keep, and the long devices feed it back. 0.42/15 is the
* longest NMOS and 0.42/4 the longest narrow hvt PMOS whose models pass their parameter checks
* at ss_cold. They give 1.9 to 4.2 uA at tt, ss_cold and ff_hot.
xsense_keep_p keep_b keep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_keep_n keep_b keep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeeper_p keep keep_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeeper_n keep keep_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Storage: 50 fF, so that the keeper needs at least 10 ns to move keep by a threshold.
xstore keep vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CAPTURE FLAG
* done rises once the output agrees with the StrongARM (set with keep_n low, or reset with q low)
* and stays high until clk falls, so a StrongARM that flips after its decision is not heard.
* In the top-level benches a held StrongARM flipped in a single step of 1.2 to 2.6 ns as the
* clock generator began to close the window. done is cleared while clk is low, pulled up
* through the agreeing branch while clk is high, and has no keeper of its own.
xagree_set_a agree_s set_lateb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xagree_set_b done keep_n agree_s vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xagree_reset_a agree_r reset_lateb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xagree_reset_b done q agree_r vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_clear done clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_inv_p done_b done vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_inv_n done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_store done vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
