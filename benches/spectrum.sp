cadtrilevel transistor spectrum, 2048 clocks of a -3 dBFS 625 Hz sine

.param period=3.90625u t_clock=0.5u t_enable=1u
.param amplitude=0.70795
.param phase=0
.include $ROOT/benches/top_bench.inc

* INPUT
* 625 Hz is exactly 5 cycles of a 2048-clock record, and leaves band bins on both sides of the tone.
vinp inp_src 0 sin(0.9 {amplitude*0.45} 625 0 0 {phase})
rinp inp_src inp 1k
vinn inn_src 0 sin(0.9 {-amplitude*0.45} 625 0 0 {phase})
rinn inn_src inn 1k
vlevel level 0 {amplitude}

.control
set num_threads=1
save v(dp) v(dn) v(ready) v(level) v(xdut.cclk) v(xdut.sum1p) v(xdut.sum1n) v(xdut.sum2p) v(xdut.sum2n)
save v(xdut.ph1) v(xdut.ph2) v(xdut.run) v(xdut.xclk.en1g) v(xdut.xclk.en2g) v(xdut.xclk.ok1) v(xdut.xclk.ok2) v(xdut.xclk.clki) v(xdut.rsta)
tran 20n 8.34m 0 200n
wrdata bits.txt v(dp) v(dn) v(ready) v(level)
let sum1 = v(xdut.sum1p) - v(xdut.sum1n)
let sum2 = v(xdut.sum2p) - v(xdut.sum2n)
wrdata sums.txt v(xdut.cclk) sum1 sum2
wrdata phases.txt v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
wrdata clkgen.txt v(xdut.run) v(xdut.xclk.en1g) v(xdut.xclk.en2g) v(xdut.xclk.ok1) v(xdut.xclk.ok2) v(xdut.xclk.clki)
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
