switch on-resistance over the range each switch passes

vdd vdd 0 {vdd}
vhi hi 0 {vddd}
vlo lo 0 0
vnode a 0 0.9

* each switch carries 10 uA from node a
xtg a btg hi lo vdd 0 tgate
vtg btg a 10m
xts a bts hi lo vdd 0 tgate_small
vts bts a 10m
xns a bns hi 0 nswitch
vns bns a 10m
xps a bps lo vdd pswitch
vps bps a 10m

.control
set num_threads=1
dc vnode 0.3 1.5 0.01
let rtg = 10m/abs(i(vtg))/1k
let rts = 10m/abs(i(vts))/1k
meas dc tg_max max rtg
meas dc ts_max max rts
set tg_worst = $&tg_max
set ts_worst = $&ts_max
dc vnode 0.3 0.7 0.01
let rns = 10m/abs(i(vns))/1k
meas dc ns_max max rns
set ns_worst = $&ns_max
dc vnode 1.2 1.5 0.01
let rps = 10m/abs(i(vps))/1k
meas dc ps_max max rps
let worst = vector(3)
let worst[0] = $tg_worst
let worst[1] = $ns_worst
let worst[2] = ps_max
let ron_kohm = vecmax(worst)
let ron_small_kohm = $ts_worst
print ron_kohm ron_small_kohm
.endc
.end
