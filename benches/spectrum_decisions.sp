cadtrilevel transistor spectrum with short steps through every comparator decision

.param period=3.90625u t_clock=0.5u t_enable=1u
.param amplitude=0.70795
.param phase=0
.include $ROOT/benches/top_bench.inc

* INPUT
vinp inp_src 0 sin(0.9 {amplitude*0.45} 625 0 0 {phase})
rinp inp_src inp 1k
vinn inn_src 0 sin(0.9 {-amplitude*0.45} 625 0 0 {phase})
rinn inn_src inn 1k
vlevel level 0 {amplitude}

* SHORT STEPS THROUGH EVERY DECISION
* A breakpoint every 0.08 ns from 0.5 ns before each CLK fall to 16 ns after it, as the
* comparator benches take their decisions, holds the steps below 0.08 ns while cclk is high.
vfine fine 0 pwl(0 0 1952.625n 0 1952.705n 1 1952.785n 0 1952.865n 1 1952.945n 0 1953.025n 1
+ 1953.105n 0 1953.185n 1 1953.265n 0 1953.345n 1 1953.425n 0 1953.505n 1 1953.585n 0
+ 1953.665n 1 1953.745n 0 1953.825n 1 1953.905n 0 1953.985n 1 1954.065n 0 1954.145n 1
+ 1954.225n 0 1954.305n 1 1954.385n 0 1954.465n 1 1954.545n 0 1954.625n 1 1954.705n 0
+ 1954.785n 1 1954.865n 0 1954.945n 1 1955.025n 0 1955.105n 1 1955.185n 0 1955.265n 1
+ 1955.345n 0 1955.425n 1 1955.505n 0 1955.585n 1 1955.665n 0 1955.745n 1 1955.825n 0
+ 1955.905n 1 1955.985n 0 1956.065n 1 1956.145n 0 1956.225n 1 1956.305n 0 1956.385n 1
+ 1956.465n 0 1956.545n 1 1956.625n 0 1956.705n 1 1956.785n 0 1956.865n 1 1956.945n 0
+ 1957.025n 1 1957.105n 0 1957.185n 1 1957.265n 0 1957.345n 1 1957.425n 0 1957.505n 1
+ 1957.585n 0 1957.665n 1 1957.745n 0 1957.825n 1 1957.905n 0 1957.985n 1 1958.065n 0
+ 1958.145n 1 1958.225n 0 1958.305n 1 1958.385n 0 1958.465n 1 1958.545n 0 1958.625n 1
+ 1958.705n 0 1958.785n 1 1958.865n 0 1958.945n 1 1959.025n 0 1959.105n 1 1959.185n 0
+ 1959.265n 1 1959.345n 0 1959.425n 1 1959.505n 0 1959.585n 1 1959.665n 0 1959.745n 1
+ 1959.825n 0 1959.905n 1 1959.985n 0 1960.065n 1 1960.145n 0 1960.225n 1 1960.305n 0
+ 1960.385n 1 1960.465n 0 1960.545n 1 1960.625n 0 1960.705n 1 1960.785n 0 1960.865n 1
+ 1960.945n 0 1961.025n 1 1961.105n 0 1961.185n 1 1961.265n 0 1961.345n 1 1961.425n 0
+ 1961.505n 1 1961.585n 0 1961.665n 1 1961.745n 0 1961.825n 1 1961.905n 0 1961.985n 1
+ 1962.065n 0 1962.145n 1 1962.225n 0 1962.305n 1 1962.385n 0 1962.465n 1 1962.545n 0
+ 1962.625n 1 1962.705n 0 1962.785n 1 1962.865n 0 1962.945n 1 1963.025n 0 1963.105n 1
+ 1963.185n 0 1963.265n 1 1963.345n 0 1963.425n 1 1963.505n 0 1963.585n 1 1963.665n 0
+ 1963.745n 1 1963.825n 0 1963.905n 1 1963.985n 0 1964.065n 1 1964.145n 0 1964.225n 1
+ 1964.305n 0 1964.385n 1 1964.465n 0 1964.545n 1 1964.625n 0 1964.705n 1 1964.785n 0
+ 1964.865n 1 1964.945n 0 1965.025n 1 1965.105n 0 1965.185n 1 1965.265n 0 1965.345n 1
+ 1965.425n 0 1965.505n 1 1965.585n 0 1965.665n 1 1965.745n 0 1965.825n 1 1965.905n 0
+ 1965.985n 1 1966.065n 0 1966.145n 1 1966.225n 0 1966.305n 1 1966.385n 0 1966.465n 1
+ 1966.545n 0 1966.625n 1 1966.705n 0 1966.785n 1 1966.865n 0 1966.945n 1 1967.025n 0
+ 1967.105n 1 1967.185n 0 1967.265n 1 1967.345n 0 1967.425n 1 1967.505n 0 1967.585n 1
+ 1967.665n 0 1967.745n 1 1967.825n 0 1967.905n 1 1967.985n 0 1968.065n 1 1968.145n 0
+ 1968.225n 1 1968.305n 0 1968.385n 1 1968.465n 0 1968.545n 1 1968.625n 0 1968.705n 1
+ 1968.785n 0 1968.865n 1 1968.945n 0 1969.025n 1 1969.105n 0 3906.25n 0) r=0 td={t_clock}
rfine fine 0 1

.control
set num_threads=1
save v(dp) v(dn) v(ready) v(level) v(xdut.cclk) v(xdut.sum1p) v(xdut.sum1n) v(xdut.sum2p) v(xdut.sum2n)
save v(xdut.ph1) v(xdut.ph2) v(xdut.rsta)
tran 20n 8.34m 0 200n
wrdata bits.txt v(dp) v(dn) v(ready) v(level)
let sum1 = v(xdut.sum1p) - v(xdut.sum1n)
let sum2 = v(xdut.sum2p) - v(xdut.sum2n)
wrdata sums.txt v(xdut.cclk) sum1 sum2
wrdata phases.txt v(xdut.ph1) v(xdut.ph2) v(xdut.cclk) v(xdut.rsta)
shell python3 $ROOT/benches/cpu_time.py
source cpu_time.txt
.endc
.end
