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

.control
set num_threads=1
save v(dp) v(dn) v(ready) v(level) v(xdut.x1p) v(xdut.x1n)
tran 20n 1.15m 0 200n
wrdata bits.txt v(dp) v(dn) v(ready) v(level)
meas tran x1_peak_v max v(xdut.x1p)
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
