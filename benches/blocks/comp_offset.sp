comparator offset by bisection at 0.9 V common mode, one fixed mismatch seed

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The decision of a small input depends on the step limit. At tt, limits of 0.08 ns and more
* gave a transfer that was not monotonic near zero, so the limit is kept at a quarter of that.
.param max_step_ns=0.02

* SUPPLY AND CONTROLS
* Every decision is a transient of its own, started from the operating point with clk low
* and q cleared, so no earlier decision is remembered.
vdd vdda 0 {vdd}
vclr clr 0 pwl(0 {vdd} 1n {vdd} 1.5n 0)
vsample sample 0 pwl(0 1 3n 1 3.5n 0)
vclk clk 0 pwl(0 0 5n 0 5.5n {vdd})

* SUMMING NODE MODEL
* The summing-node top plates are reset to the input through a bench switch and float
* while the comparator fires, so its kickback stays on the source capacitance.
vdiff diff 0 dc 0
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
.csparam max_step = {max_step_ns*1e-9}

.control
set num_threads=1
save v(q)

* BRACKET
* q is read 14.5 ns after the clock edge, against a decision time near 1 ns at tt. Every
* transient plot is dropped after its decision is read, because vectors made by let in a
* transient plot are out of sight once the next one starts.
let low = -40m
let high = 40m
alter vdiff dc = $&low
tran 0.01n 20n 0 $&max_step
let q_end = v(q)[length(v(q)) - 1]
set q_end = $&q_end
setplot const
destroy all
let bracketed = $q_end lt half
alter vdiff dc = $&high
tran 0.01n 20n 0 $&max_step
let q_end = v(q)[length(v(q)) - 1]
set q_end = $&q_end
setplot const
destroy all
let bracketed = bracketed * ($q_end gt half)

* BISECTION
* 14 halvings of 80 mV leave 4.9 uV.
let halving = 0
while halving < 14
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 0.01n 20n 0 $&max_step
  let q_end = v(q)[length(v(q)) - 1]
  set q_end = $&q_end
  setplot const
  destroy all
  if $q_end gt half
    let high = middle
  else
    let low = middle
  end
  let halving = halving + 1
end
let trip = (low + high) / 2
let comp_offset_v = trip

* TRANSFER CHECK
* Decisions are taken again around the trip point, and any decision of the wrong sign marks
* the sample as not monotonic. A negative entry of compose needs its parentheses, or it is
* subtracted from the one before.
compose around values (-5m) (-0.5m) (-50u) 50u 0.5m 5m
let wrong = 0
let point = 0
while point < length(around)
  let level = trip + around[point]
  alter vdiff dc = $&level
  tran 0.01n 20n 0 $&max_step
  let q_end = v(q)[length(v(q)) - 1]
  set q_end = $&q_end
  setplot const
  destroy all
  let decision = $q_end gt half
  let wrong = wrong + (decision ne (around[point] gt 0))
  let point = point + 1
end
let monotonic = bracketed * (wrong eq 0)

print comp_offset_v
print bracketed
print monotonic
.endc
.end
