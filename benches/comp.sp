comp decision time for a 1 mV input and the comparator window

* SUPPLY AND CONTROLS
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}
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

* WINDOW FROM THE CLOCK GENERATOR
* The window depends only on the CLK falling edge and the delays of the clock generator, so
* this part runs at 1 MHz to save CPU time. CLK rises at 50 ns and run at 100 ns, so the first
* full phase 1 starts at 1.05 us and the windows open near 1.55 and 2.55 us. A second
* comparator loads cclk as in the modulator. The summing model is sampled early in each
* phase 1, first with +0.1 mV, then with -0.1 mV.
vclk_gen clk_gen_src 0 pulse(0 {vddd} 50n 2n 2n 498n 1u)
rclk_gen clk_gen_src clk_gen 100
vrun run 0 pwl(0 0 100n 0 102n {vddd})
xclkgen clk_gen run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cclk vddd 0 clkgen
cph1 ph1 0 0.5p
cph1b ph1b 0 0.5p
cph2 ph2 0 0.5p
cph2b ph2b 0 0.5p
cph1e ph1e 0 0.3p
cph1eb ph1eb 0 0.3p
cph2e ph2e 0 0.3p
cph2eb ph2eb 0 0.3p

vdiff_small diff_small 0 pwl(0 0.1m 1.8u 0.1m 1.801u -0.1m)
einp_small src_small_p 0 vol='0.9 + v(diff_small) / 2'
einn_small src_small_n 0 vol='0.9 - v(diff_small) / 2'
vsample_small sample_small 0 pulse(0 1 0.1u 0.5n 0.5n 0.3u 1u)
sresetp_small src_small_p inp_small sample_small 0 sampling
sresetn_small src_small_n inn_small sample_small 0 sampling
csource_small_p inp_small 0 0.5p
csource_small_n inn_small 0 0.5p
vclr_small clr_small 0 pwl(0 {vdd} 0.9u {vdd} 0.901u 0)

xwindow inp_small inn_small cclk clr_small q_small vdda 0 comp
xneighbour inn_small inp_small cclk clr_small q_neighbour vdda 0 comp
cload_small q_small 0 50f
cload_neighbour q_neighbour 0 50f

.csparam half = {vdd/2}
.csparam half_logic = {vddd/2}

.control
set num_threads=1
save v(clk) v(q) v(cclk) v(ph1) v(q_small)
tran 0.01n 2.75u 0 0.05n
linearize v(clk) v(q) v(cclk) v(ph1) v(q_small)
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

* WINDOW
* The window is the time during which cclk is high and the late phase 1 still holds the
* summing bottom plates. The decision time runs from the rise of cclk until q moves, so a
* comparator that never decides uses up its whole window and leaves no margin.
let window_a = floor(1.5u / step)
let window_b = floor(1.8u / step)
let window_c = floor(2.5u / step)
let window_d = floor(2.75u / step) - 1
let listening = (v(cclk) gt half_logic) * (v(ph1) gt half_logic)
let small_high = (v(cclk) gt half_logic) * (v(q_small) lt half)
let small_low = (v(cclk) gt half_logic) * (v(q_small) gt half)
let window_plus = mean(listening[window_a, window_b]) * (window_b - window_a + 1) * step
let window_minus = mean(listening[window_c, window_d]) * (window_d - window_c + 1) * step
let small_plus = mean(small_high[window_a, window_b]) * (window_b - window_a + 1) * step
let small_minus = mean(small_low[window_c, window_d]) * (window_d - window_c + 1) * step
let window_ns = window_plus * 1e9
if window_minus lt window_plus
  let window_ns = window_minus * 1e9
end
let decide_small_ns = small_plus * 1e9
if small_minus gt small_plus
  let decide_small_ns = small_minus * 1e9
end
let margin_plus = (window_plus - small_plus) * 1e9
let margin_minus = (window_minus - small_minus) * 1e9
let window_margin_ns = margin_plus
if margin_minus lt margin_plus
  let window_margin_ns = margin_minus
end
let small_sign_ok = (v(q_small)[window_a] lt half) * (v(q_small)[window_b] gt half) * (v(q_small)[window_d] lt half)
if small_sign_ok lt 1
  let window_margin_ns = -window_ns
end
print window_ns
print decide_small_ns
print window_margin_ns
print small_sign_ok

shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
