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

.control
set num_threads=1
save v(dp) v(dn) v(ready) v(level)
tran 20n 1.275m 0 200n
wrdata bits.txt v(dp) v(dn) v(ready) v(level)
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
