transconductor block testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=20u
.param vcm={vdd/2}

.include ../cells/bias_mirror.spice
.include ../cells/transconductor.spice
.include ../cells/conveyor.spice

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* input offset about mid-supply, shared by both blocks
voffset in vcm dc 0

* transconductor on its own mirror, output held at mid-supply
iref_gm vdd ibias_gm {ibias}
cpad_gm ibias_gm 0 1p
xbias_gm vdd 0 ibias_gm vnb_gm vpc_gm vps_gm tail_gm sink_gm ibuf_gm 0 0 vdd 0 0 bias_mirror
vsink_gm sink_gm vdd 0
vibuf_gm ibuf_gm vdd 0
vout out vcm 0
xgm vdd 0 in vcm out tail_gm vps_gm transconductor

* conveyor on its own mirror for 1/Rx, wired as in the conveyor testbench
iref_cv vdd ibias_cv {ibias}
cpad_cv ibias_cv 0 1p
xbias_cv vdd 0 ibias_cv vnb_cv vpc_cv vps_cv tail_cv sink_cv ibuf_cv u q r fold g bias_mirror
vtail_cv tail_cv vcm 0
vibuf_cv ibuf_cv vdd 0
vsink_cv sink_cv vcm 0
ry in y 100
vx x xs 0
rx xs vcm 10
vz z vcm 0
xconveyor vdd 0 y x z u q r fold vpc_cv vps_cv g conveyor

.control
set num_threads=1

dc voffset -5m 5m 5m

* i(vout) is the current the output pushes into the node, so it falls as inp rises
let out_current = i(vout)
let delta_in = v(in)[2] - v(in)[0]
let gm_us = -1e6*(out_current[2] - out_current[0])/delta_in
let out_rest_ua = 1e6*out_current[1]

* conveyor, against the z transconductance, because the x pin also returns the input divider's current
let z_current = i(vz)
let delta_y = v(y)[2] - v(y)[0]
let gz_us = -1e6*(z_current[2] - z_current[0])/delta_y
let gm_gz = gm_us/gz_us
print gm_us out_rest_ua gz_us gm_gz
.endc

.end
