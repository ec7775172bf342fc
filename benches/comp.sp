comp decision time for a 1 mV input

* SUPPLY AND CONTROLS
vdd vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100n 0.5n 0.5n 50n 2u)
vclr clr 0 pwl(0 {vdd} 50n {vdd} 51n 0)
vsample sample 0 pulse(0 1 60n 0.5n 0.5n 35n 2u)

* SUMMING NODE MODEL
* The summing-node top plates are reset to the input through a bench switch and float
* while the comparator fires, so its kickback stays on the source capacitance.
vdiff diff 0 pwl(0 1m 1u 1m 1.001u -1m)
einp src_p 0 vol='0.9 + v(diff) / 2'
einn src_n 0 vol='0.9 - v(diff) / 2'
sresetp src_p inp sample 0 sampling
sresetn src_n inn sample 0 sampling
.model sampling sw vt=0.5 vh=0.1 ron=100 roff=1e12
csource_p inp 0 0.5p
csource_n inn 0 0.5p

xdut inp inn clk clr q vdda 0 comp
cload q 0 50f

.csparam half = {vdd/2}

.control
set num_threads=1
save v(clk) v(q)
tran 0.01n 2.16u 0 0.05n
linearize v(clk) v(q)
let step = 0.01n

* DECISIONS
* The clock rises at 100 ns with +1 mV and at 2.1 us with -1 mV. The reset between them
* is as long as in the modulator, because at 1.15 V common mode the latch needs some
* hundreds of ns to forget the last decision. The time during which the clock is high
* and q has not yet moved is the decision time.
let first_a = floor(95n / step)
let first_b = floor(145n / step)
let second_a = floor(2.095u / step)
let second_b = floor(2.145u / step)
let waiting_high = (v(clk) gt half) * (v(q) lt half)
let waiting_low = (v(clk) gt half) * (v(q) gt half)
let decide_plus = mean(waiting_high[first_a, first_b]) * (first_b - first_a + 1) * step
let decide_minus = mean(waiting_low[second_a, second_b]) * (second_b - second_a + 1) * step
let t_decide_ns = decide_plus * 1e9
if decide_minus gt decide_plus
  let t_decide_ns = decide_minus * 1e9
end
let sign_ok = (v(q)[first_b] gt half) * (v(q)[second_b] lt half) * (v(q)[first_a] lt half)
print t_decide_ns
print sign_ok

shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
