cap_mim_m3_1 area capacitance, width offset and mismatch coefficient at the corner

.include $SIGNOFF_HEADER

* KIT PARAMETERS
* The kit's parameters appear as node voltages, scaled to fF/um2 and um.
barea area 0 v={sw_cap_mim_ca*1e15}
bdelta delta 0 v={sw_cap_mim_dw*1e6}
bmatch match 0 v={sw_mm_cmim}
bfactor factor 0 v={mismatch_factor}

* ONE DRAWN UNIT
vunit top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

.control
set num_threads=1
op
let area_ff_um2 = v(area)
let delta_um = v(delta)
let mismatch_um = v(match)
let mismatch_factor = v(factor)
print area_ff_um2 delta_um mismatch_um mismatch_factor
ac lin 1 1meg 1meg
let unit_f = -imag(i(vunit))/(2*pi*1meg)
print unit_f
.endc
.end
