comp decision time, window margin and hysteresis, clocked by the clock generator

.param period=3.90625u
.param first=1.1u

* SUPPLIES
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK GENERATOR
* Two fast warm-up clocks start the retiming flops, and the clock generator fires its first
* comparator clock at 0.7 us while clr still holds q low. The four decisions then come at the
* falling CLK edges first + k * period, k = 0 to 3, a modulator clock apart.
vclk clk_src 0 pwl(0 0 100n 0 102n {vddd} 300n {vddd} 302n 0 500n 0 502n {vddd} 700n {vddd} 702n 0
+ 900n 0 902n {vddd} {first} {vddd} {first+2n} 0 {first+period/2} 0 {first+period/2+2n} {vddd}
+ {first+period} {vddd} {first+period+2n} 0 {first+1.5*period} 0 {first+1.5*period+2n} {vddd}
+ {first+2*period} {vddd} {first+2*period+2n} 0 {first+2.5*period} 0 {first+2.5*period+2n} {vddd}
+ {first+3*period} {vddd} {first+3*period+2n} 0)
rclk clk_src clk 100
vrun run 0 pwl(0 0 20n 0 22n {vddd})
xclk clk run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cclk vddd 0 clkgen
vclr clr 0 pwl(0 {vdd} 1000n {vdd} 1002n 0)

* SHORT STEPS THROUGH EVERY DECISION
* A breakpoint every 0.08 ns from the CLK edge until 14.5 ns after it holds the steps below
* 0.04 ns. Small inputs decide with the wrong sign in steps of 0.08 ns and more (comparator
* offset bench note).
vfine1 fine1 0 pulse(0 1 {first-0.5n} 0.08n 0.08n 0.08n 0.32n 47)
vfine2 fine2 0 pulse(0 1 {first+period-0.5n} 0.08n 0.08n 0.08n 0.32n 47)
vfine3 fine3 0 pulse(0 1 {first+2*period-0.5n} 0.08n 0.08n 0.08n 0.32n 47)
vfine4 fine4 0 pulse(0 1 {first+3*period-0.5n} 0.08n 0.08n 0.08n 0.32n 47)
rfine1 fine1 0 1
rfine2 fine2 0 1
rfine3 fine3 0 1
rfine4 fine4 0 1

* INPUT LEVELS
* Decision k takes the level of vlevelk, which is switched in half-way through the phase 2
* before it, while the summing nodes follow the source.
vlevel1 level1 0 1m
vlevel2 level2 0 -1m
vlevel3 level3 0 0.1m
vlevel4 level4 0 -0.1m
vwhich1 which1 0 pwl(0 1 {first+1u} 1 {first+1.001u} 0)
vwhich2 which2 0 pwl(0 0 {first+1u} 0 {first+1.001u} 1 {first+period+1u} 1 {first+period+1.001u} 0)
vwhich3 which3 0 pwl(0 0 {first+period+1u} 0 {first+period+1.001u} 1 {first+2*period+1u} 1 {first+2*period+1.001u} 0)
vwhich4 which4 0 pwl(0 0 {first+2*period+1u} 0 {first+2*period+1.001u} 1)
bdiff diff 0 v=v(level1)*v(which1)+v(level2)*v(which2)+v(level3)*v(which3)+v(level4)*v(which4)

* SUMMING NODE MODEL
* The top plates follow the source through a bench switch while CLK is low, as the summing
* arrays are reset in phase 2, and float from before phase 1 until the next phase 2, so the
* kickback stays on the source capacitance.
einp src_p 0 vol='0.9 + v(diff) / 2'
einn src_n 0 vol='0.9 - v(diff) / 2'
vsample sample 0 pwl(0 1 890n 1 891n 0 {first+30n} 0 {first+31n} 1 {first+period/2-15n} 1 {first+period/2-14n} 0
+ {first+period+30n} 0 {first+period+31n} 1 {first+1.5*period-15n} 1 {first+1.5*period-14n} 0
+ {first+2*period+30n} 0 {first+2*period+31n} 1 {first+2.5*period-15n} 1 {first+2.5*period-14n} 0)
sresetp src_p inp sample 0 sampling
sresetn src_n inn sample 0 sampling
.model sampling sw vt=0.5 vh=0.1 ron=100 roff=1e12
csource_p inp 0 0.5p
csource_n inn 0 0.5p

xdut inp inn cclk clr q vdda 0 comp
cload q 0 50f

* SECOND COMPARATOR
* cclk drives both comparators in the modulator.
vother_p other_p 0 0.95
vother_n other_n 0 0.85
xother other_p other_n cclk clr other_q vdda 0 comp
cother other_q 0 50f

.csparam half = {vdd/2}
.csparam clock_half = {vddd/2}
.csparam first = {first}
.csparam period = {period}

.control
set num_threads=1
save v(cclk) v(q)

* DECISIONS
* +1 mV, -1 mV, +0.1 mV and -0.1 mV, so q moves at every decision. The decision time runs
* from the rise of cclk until q crosses half the supply, and the window is the time for which
* cclk is high. Each time is the first time point past the edge, which the short steps make
* good to 0.04 ns. A q that never moves gives a decision time of about 1 s.
tran 0.1n 13.01875u 0 50n
let decide = vector(4)
let window = vector(4)
let after = vector(4)
let k = 0
while k < 4
  let edge = first + k*period - 1n
  let rise = vecmin(time + (time lt edge) + (v(cclk) lt clock_half))
  let fall = vecmin(time + (time lt rise) + (v(cclk) gt clock_half))
  let rising = (k eq 0) + (k eq 2)
  if rising gt 0
    let moved = vecmin(time + (time lt rise) + (v(q) lt half))
  else
    let moved = vecmin(time + (time lt rise) + (v(q) gt half))
  end
  let decide[k] = moved - rise
  let window[k] = fall - rise
  let late = edge + 150n
  meas tran q_late find v(q) at=$&late > /dev/null
  let after[k] = q_late
  let k = k + 1
end
let t_decide_ns = 1e9*decide[0]
if decide[1] gt decide[0]
  let t_decide_ns = 1e9*decide[1]
end
let sign_ok = (after[0] gt half)*(after[1] lt half)
let window_ns = 1e9*window[2]
let window_margin_ns = 1e9*(window[2] - decide[2])
if window[3] - decide[3] lt window[2] - decide[2]
  let window_ns = 1e9*window[3]
  let window_margin_ns = 1e9*(window[3] - decide[3])
end
let small_sign_ok = (after[2] gt half)*(after[3] lt half)
print t_decide_ns
print sign_ok
print window_ns
print window_margin_ns
print small_sign_ok
let longest_window = vecmax(window)
set longest_window = $&longest_window
setplot const
destroy all

* HYSTERESIS
* Each run stores +1 with +10 mV at the first decision and tests the second, then stores 0
* with -10 mV at the third and tests the fourth, so both trip points are halved at once.
* The trip points are bracketed at -1 and +1 mV and halved 9 times, which leaves 3.9 uV.
* The short steps now end 4 ns after the longest window found above. With ordinary steps
* through the storing decisions, -10 mV once failed to clear a stored +1 at ff_hot.
alter vlevel1 dc = 10m
alter vlevel3 dc = -10m
let longest = $longest_window
let pulses = floor((longest + 4.5n)/0.32n) + 1
let start = first - 0.5n
alter @vfine1[pulse] = [ 0 1 $&start 0.08n 0.08n 0.08n 0.32n $&pulses ]
let start = first + period - 0.5n
alter @vfine2[pulse] = [ 0 1 $&start 0.08n 0.08n 0.08n 0.32n $&pulses ]
let start = first + 2*period - 0.5n
alter @vfine3[pulse] = [ 0 1 $&start 0.08n 0.08n 0.08n 0.32n $&pulses ]
let start = first + 3*period - 0.5n
alter @vfine4[pulse] = [ 0 1 $&start 0.08n 0.08n 0.08n 0.32n $&pulses ]
let low_plus = -1m
let high_plus = 1m
let low_zero = -1m
let high_zero = 1m
let stored_ok = 1
let bracketed = 1
let trial = 0
while trial < 11
  if trial eq 0
    let test_plus = low_plus
    let test_zero = low_zero
  end
  if trial eq 1
    let test_plus = high_plus
    let test_zero = high_zero
  end
  if trial gt 1
    let test_plus = (low_plus + high_plus)/2
    let test_zero = (low_zero + high_zero)/2
  end
  alter vlevel2 dc = $&test_plus
  alter vlevel4 dc = $&test_zero
  tran 0.1n 13.01875u 0 50n
  let late = first + 150n
  meas tran q_store_plus find v(q) at=$&late > /dev/null
  let late = first + period + 150n
  meas tran q_plus find v(q) at=$&late > /dev/null
  let late = first + 2*period + 150n
  meas tran q_store_zero find v(q) at=$&late > /dev/null
  let late = first + 3*period + 150n
  meas tran q_zero find v(q) at=$&late > /dev/null
  set q_store_plus = $&q_store_plus
  set q_plus = $&q_plus
  set q_store_zero = $&q_store_zero
  set q_zero = $&q_zero
  setplot const
  destroy all
  let stored_ok = stored_ok * ($q_store_plus gt half) * ($q_store_zero lt half)
  if trial eq 0
    let bracketed = bracketed * ($q_plus lt half) * ($q_zero lt half)
  end
  if trial eq 1
    let bracketed = bracketed * ($q_plus gt half) * ($q_zero gt half)
  end
  if trial gt 1
    if $q_plus gt half
      let high_plus = test_plus
    else
      let low_plus = test_plus
    end
    if $q_zero gt half
      let high_zero = test_zero
    else
      let low_zero = test_zero
    end
  end
  let trial = trial + 1
end
let trip_plus_mv = 500*(low_plus + high_plus)
let trip_zero_mv = 500*(low_zero + high_zero)
print stored_ok
print bracketed
print trip_plus_mv
print trip_zero_mv
if stored_ok * bracketed eq 1
  let hysteresis_mv = trip_plus_mv - trip_zero_mv
  print hysteresis_mv
end

shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
