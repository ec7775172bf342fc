* LOGIC CELLS
.subckt clkgen_inv a y vddd vss wn=0.42 wp=1 nlen=0.15 plen=0.15
xmp y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

.subckt clkgen_nand3 a b c y vddd vss
xmpa y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc y c vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends

.subckt clkgen_nor2 a b y vddd vss
xmpa n1 a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y b n1 vddd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt clkgen_tg a y vddd vss
xmp y vss a vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y vddd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt clkgen_pass a y en enb vddd vss
xmp y enb a vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn y en a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* Static master-slave flop, Q follows D at the rising edge of ck.
.subckt clkgen_dff d ck ckb q vddd vss
xmaster_in d master ckb ck vddd vss clkgen_pass
xmaster_inv master masterb vddd vss clkgen_inv
xmaster_fb masterb masterf vddd vss clkgen_inv wn=0.42 wp=0.42 nlen=0.5 plen=1
xmaster_hold masterf master ck ckb vddd vss clkgen_pass
xslave_in masterb slave ck ckb vddd vss clkgen_pass
xslave_inv slave q vddd vss clkgen_inv
xslave_fb q slavef vddd vss clkgen_inv wn=0.42 wp=0.42 nlen=0.5 plen=1
xslave_hold slavef slave ckb ck vddd vss clkgen_pass
.ends

* Slow inverter pair for the gap and early-to-late delays.
.subckt clkgen_delay a y vddd vss cap=20
xinv1 a m1 vddd vss clkgen_inv wn=0.42 wp=0.42 nlen=2 plen=1
xinv2 m1 y vddd vss clkgen_inv wn=0.42 wp=0.42 nlen=2 plen=1
xcap1 m1 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(cap/2)} l={sqrt(cap/2)}
.ends

* OUTPUT GROUP
* One active-low request drives the true output and its complement. The pass gate on the
* true side matches the delay of the small inverter on the complement side.
.subckt clkgen_out reqb out outb vddd vss wn=2 wp=4
xmatch reqb matched vddd vss clkgen_tg
xsplit reqb req vddd vss clkgen_inv wn=0.65 wp=1.3
xdrive matched out vddd vss clkgen_inv wn={wn} wp={wp}
xdriveb req outb vddd vss clkgen_inv wn={wn} wp={wp}
.ends

.subckt clkgen clk run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cclk vddd vss

* CLOCK INPUT
xclk_inv clk clkb vddd vss clkgen_inv wn=0.84 wp=2
xclk_buf clkb clki vddd vss clkgen_inv wn=0.84 wp=2

* RUN RETIMING
* run is taken at the falling edge for phase 1 and passed on at the rising edge for
* phase 2, so each phase starts and stops only while its own gate input is low.
xen1_ff run clkb clki en1 vddd vss clkgen_dff
xen2_ff en1 clki clkb en2 vddd vss clkgen_dff
xen2_delay en2 en2d vddd vss clkgen_delay cap=20

* RUN GATE
* The retiming flops have no reset and wake in any state, so run also gates both enables
* directly. With run low no phase can start, even before the first CLK edge. A phase cut short
* when run falls is harmless because the integrators are then reset and powered down.
xen1_gate en1 run vddd en1gb vddd vss clkgen_nand3
xen1_gate_inv en1gb en1g vddd vss clkgen_inv
xen2_gate en2 run vddd en2gb vddd vss clkgen_nand3
xen2_gate_inv en2gb en2g vddd vss clkgen_inv

* PHASE 1 REQUEST
xreq1 clki en1g ok1 req1b vddd vss clkgen_nand3
xreq1_inv req1b early1 vddd vss clkgen_inv wn=0.84 wp=2
* The late phase 1 is held twice as long as the comparator window below, so the summing
* inputs stay still until the comparators are back in reset.
xlate1_delay early1 early1d vddd vss clkgen_delay cap=40
xlate1 early1 early1d late1b vddd vss clkgen_nor2
xwindow_delay early1 early1w vddd vss clkgen_delay cap=20
xearly1 early1 early1b vddd vss clkgen_inv wn=0.84 wp=2

* PHASE 2 REQUEST
xreq2 clkb en2g ok2 req2b vddd vss clkgen_nand3
xreq2_inv req2b early2 vddd vss clkgen_inv wn=0.84 wp=2
xlate2_delay early2 early2d vddd vss clkgen_delay cap=20
xlate2 early2 early2d late2b vddd vss clkgen_nor2
xearly2 early2 early2b vddd vss clkgen_inv wn=0.84 wp=2

* NON-OVERLAP FEEDBACK
* Sensed at the loaded late outputs, so the gap includes their own fall time.
xsense1 ph1 ph1_low vddd vss clkgen_inv
xgap1a ph1_low gap1 vddd vss clkgen_delay cap=100
xgap1b gap1 ok2 vddd vss clkgen_delay cap=100
xsense2 ph2 ph2_low vddd vss clkgen_inv
xgap2a ph2_low gap2 vddd vss clkgen_delay cap=100
xgap2b gap2 ok1 vddd vss clkgen_delay cap=100

* COMPARATOR CLOCK
* cclk is high for a few ns after the early phase 1 falls, and falls again before the late
* phase 1 opens the summing bottom plates, so the comparators decide and are back in reset
* before the summing inputs move. A comparator still in evaluation or in its reset edge when
* the inputs moved was flipped after its decision and could set DP and DN together.
* en2d holds cclk off on the first clock after run rises until ph1e is high, so no
* runt pulse is made when the comparators start. early1 enters the last gate itself, so the
* start of phase 1 forces cclk low at once. Taken through an inverter and a second gate, it
* lost that race and made a runt evaluation that flipped both code latches.
xcclk_gate early1w en2g en2d cclk_allowb vddd vss clkgen_nand3
xcclk_window early1 cclk_allowb cclk_window vddd vss clkgen_nor2
xcclk_buffer cclk_window cclkb vddd vss clkgen_inv wn=0.42 wp=1
xcclk_drive cclkb cclk vddd vss clkgen_inv wn=1 wp=2

* OUTPUT DRIVERS
xph1 late1b ph1 ph1b vddd vss clkgen_out wn=3 wp=6
xph1e early1b ph1e ph1eb vddd vss clkgen_out wn=2 wp=4
xph2 late2b ph2 ph2b vddd vss clkgen_out wn=3 wp=6
xph2e early2b ph2e ph2eb vddd vss clkgen_out wn=2 wp=4

* WIRE LOAD ESTIMATE
cw_ph1 ph1 vss 20f
cw_ph1b ph1b vss 20f
cw_ph2 ph2 vss 20f
cw_ph2b ph2b vss 20f
cw_ph1e ph1e vss 15f
cw_ph1eb ph1eb vss 15f
cw_ph2e ph2e vss 15f
cw_ph2eb ph2eb vss 15f
cw_cclk cclk vss 10f
.ends
