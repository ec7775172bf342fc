cadtrilevel converting a -3 dBFS 1 kHz sine

.param period=3.90625u t_clock=0.5u t_enable=1u
.param amplitude=0.70795
.include $ROOT/benches/top_bench.inc

* INPUT
* 0.9 V differential full scale, so each side swings amplitude * 0.45 V.
vinp inp_src 0 sin(0.9 {amplitude*0.45} 1k)
rinp inp_src inp 1k
vinn inn_src 0 sin(0.9 {-amplitude*0.45} 1k)
rinn inn_src inn 1k
vlevel level 0 {amplitude}

.csparam ready_level = {vddd/2}

.control
set num_threads=1
save v(dp) v(dn) v(ready) v(level) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
tran 20n 1.275m 0 200n
wrdata phases.txt v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
wrdata bits.txt v(dp) v(dn) v(ready) v(level)

* PEAKS AFTER READY
* The highest and lowest level of each integrator output, from READY on.
meas tran t_ready when v(ready)=$&ready_level rise=1
meas tran x1p_max_v max v(xdut.x1p) from=$&t_ready
meas tran x1p_min_v min v(xdut.x1p) from=$&t_ready
meas tran x1n_max_v max v(xdut.x1n) from=$&t_ready
meas tran x1n_min_v min v(xdut.x1n) from=$&t_ready
meas tran x2p_max_v max v(xdut.x2p) from=$&t_ready
meas tran x2p_min_v min v(xdut.x2p) from=$&t_ready
meas tran x2n_max_v max v(xdut.x2n) from=$&t_ready
meas tran x2n_min_v min v(xdut.x2n) from=$&t_ready
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
