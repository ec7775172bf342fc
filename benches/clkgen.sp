clkgen phase timing from a 256 kHz clock

* SUPPLY AND CLOCK
vdd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 0.2u 2n 2n 1.951u 3.90625u)
rclk clk_src clk 100
vrun run 0 pwl(0 0 1u 0 1.002u {vddd})

xdut clk run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cclk vddd 0 clkgen

* SWITCH LOADS
cph1 ph1 0 0.5p
cph1b ph1b 0 0.5p
cph2 ph2 0 0.5p
cph2b ph2b 0 0.5p
cph1e ph1e 0 0.3p
cph1eb ph1eb 0 0.3p
cph2e ph2e 0 0.3p
cph2eb ph2eb 0 0.3p
ccclk cclk 0 0.1p

.csparam half = {vddd/2}

.control
set num_threads=1
save v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)
tran 0.05n 10.5u 0 2n
linearize v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)

* EVERY OUTPUT OFF
* Counting the samples in which every output of both phases is off gives the gap
* directly, whichever output is the last to fall and the first to rise.
let step = 0.05n
let off1 = (v(ph1) lt half) * (v(ph1e) lt half) * (v(ph1b) gt half) * (v(ph1eb) gt half)
let off2 = (v(ph2) lt half) * (v(ph2e) lt half) * (v(ph2b) gt half) * (v(ph2eb) gt half)
let bothoff = off1 * off2
let early1 = (v(ph1e) lt half) * (v(ph1) gt half)
let early2 = (v(ph2e) lt half) * (v(ph2) gt half)

* WINDOWS
* Phase 1 starts at the clock edge near 8.0 us and ends near 9.96 us.
let rise_a = floor(7.9u / step)
let rise_b = floor(8.4u / step)
let fall_a = floor(9.85u / step)
let fall_b = floor(10.35u / step)
let gap_rise = mean(bothoff[rise_a, rise_b]) * (rise_b - rise_a + 1) * step
let gap_fall = mean(bothoff[fall_a, fall_b]) * (fall_b - fall_a + 1) * step
let early_rise = mean(early2[rise_a, rise_b]) * (rise_b - rise_a + 1) * step
let early_fall = mean(early1[fall_a, fall_b]) * (fall_b - fall_a + 1) * step
let gap_ns = gap_rise * 1e9
if gap_fall lt gap_rise
  let gap_ns = gap_fall * 1e9
end
let early_ns = early_rise * 1e9
if early_fall lt early_rise
  let early_ns = early_fall * 1e9
end
print gap_ns
print early_ns

shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
