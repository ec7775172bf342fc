comparator trip points after a stored +1 and a stored 0, clocked by the recorded cclk of the clock generator

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$PARAMS

* SUPPLY
vdd vdda 0 {vdd}
vclr clr 0 pwl(0 {vdd} 100n {vdd} 102n 0)

* COMPARATOR CLOCK
* cclk as the clock generator drove it into two comparators at this corner, written by the
* clock generator deck and repeated at the four decisions. Decision k comes at the falling
* CLK edge first + k * period.
vcclk cclk 0 $CCLK

* SHORT STEPS THROUGH EVERY DECISION
* A breakpoint every 0.08 ns from the CLK edge until 4 ns after cclk falls holds the steps
* below 0.04 ns. Small inputs decide with the wrong sign in steps of 0.08 ns and more
* (comparator offset bench note).
vfine1 fine1 0 pulse(0 1 {first-0.5n} 0.08n 0.08n 0.08n 0.32n {pulses})
vfine2 fine2 0 pulse(0 1 {first+period-0.5n} 0.08n 0.08n 0.08n 0.32n {pulses})
vfine3 fine3 0 pulse(0 1 {first+2*period-0.5n} 0.08n 0.08n 0.08n 0.32n {pulses})
vfine4 fine4 0 pulse(0 1 {first+3*period-0.5n} 0.08n 0.08n 0.08n 0.32n {pulses})
rfine1 fine1 0 1
rfine2 fine2 0 1
rfine3 fine3 0 1
rfine4 fine4 0 1

* INPUT LEVELS
* +10 mV stores +1 at the first decision, the second tests, -10 mV stores 0 at the third,
* and the fourth tests. Each level is switched in half-way through the phase 2 before it.
vlevel1 level1 0 10m
vlevel2 level2 0 0
vlevel3 level3 0 -10m
vlevel4 level4 0 0
vwhich1 which1 0 pwl(0 1 {first+1u} 1 {first+1.001u} 0)
vwhich2 which2 0 pwl(0 0 {first+1u} 0 {first+1.001u} 1 {first+period+1u} 1 {first+period+1.001u} 0)
vwhich3 which3 0 pwl(0 0 {first+period+1u} 0 {first+period+1.001u} 1 {first+2*period+1u} 1 {first+2*period+1.001u} 0)
vwhich4 which4 0 pwl(0 0 {first+2*period+1u} 0 {first+2*period+1.001u} 1)
bdiff diff 0 v=v(level1)*v(which1)+v(level2)*v(which2)+v(level3)*v(which3)+v(level4)*v(which4)

* SUMMING NODE MODEL
* The top plates follow the source through a bench switch while CLK is low and float from
* before phase 1 until the next phase 2, as in the comp testbench.
einp src_p 0 vol='0.9 + v(diff) / 2'
einn src_n 0 vol='0.9 - v(diff) / 2'
vsample sample 0 pwl(0 1 {first-period/2-15n} 1 {first-period/2-14n} 0
+ {first+30n} 0 {first+31n} 1 {first+period/2-15n} 1 {first+period/2-14n} 0
+ {first+period+30n} 0 {first+period+31n} 1 {first+1.5*period-15n} 1 {first+1.5*period-14n} 0
+ {first+2*period+30n} 0 {first+2*period+31n} 1 {first+2.5*period-15n} 1 {first+2.5*period-14n} 0)
sresetp src_p inp sample 0 sampling
sresetn src_n inn sample 0 sampling
.model sampling sw vt=0.5 vh=0.1 ron=100 roff=1e12
csource_p inp 0 0.5p
csource_n inn 0 0.5p

xdut inp inn cclk clr q vdda 0 comp
cload q 0 50f

.csparam half = {vdd/2}
.csparam first = {first}
.csparam period = {period}

.control
set num_threads=1
save v(q)

* BISECTION
* Both trip points are bracketed at -1 and +1 mV and halved 9 times, which leaves 3.9 uV.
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
  tran 0.1n 14.42u 0 50n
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
let trip_plus_v = (low_plus + high_plus)/2
let trip_zero_v = (low_zero + high_zero)/2
let comp_hysteresis_v = trip_plus_v - trip_zero_v
print stored_ok
print bracketed
print trip_plus_v
print trip_zero_v
print comp_hysteresis_v
.endc
.end
