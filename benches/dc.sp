cadtrilevel windowed bitstream mean for a DC input

.param period=3.90625u t_clock=0.5u t_enable=1u
.param dc_fs=0.5
.include $ROOT/benches/top_bench.inc

* INPUT
vinp inp_src 0 {0.9+dc_fs*0.45}
rinp inp_src inp 1k
vinn inn_src 0 {0.9-dc_fs*0.45}
rinn inn_src inn 1k
vlevel level 0 {dc_fs}

.csparam ready_level = {vddd/2}

.control
set num_threads=1
save v(dp) v(dn) v(ready) v(level) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
tran 20n 1.15m 0 200n
wrdata phases.txt v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
wrdata bits.txt v(dp) v(dn) v(ready) v(level)
meas tran x1_peak_v max v(xdut.x1p)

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
