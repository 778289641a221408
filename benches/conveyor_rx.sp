priphase conveyor alone, resistance from the input to the z current against a step on the input

.param ibias=20u

* supply and the feeds of the bias mirror
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ifollow vdd u {ibias/4}
ishift vdd q {ibias/4}
ilevel r 0 {ibias/4}
ifold vdd fold {ibias}
icascode vdd g {ibias/4}

* cascode gate lines, one pfet diode each on a quarter of ibias as in the bias mirror
xpcd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
ipcd vpc 0 {ibias/4}
xpsd vps vps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
ipsd vps 0 {ibias/4}

* y from mid-supply through 100 Ohm, stepped by the offset source
voffset ysrc mid dc 0
ry ysrc y 100

* x to mid-supply through 10 Ohm
rx x mid 10

* z held at mid-supply, the summing-node sink takes its rest current
* The meter is on z, because the input divider returns its own current through x.
vz mid z 0
isink z 0 {ibias}

xconveyor vdd 0 y x z u q r fold vpc vps g conveyor

.control
set num_threads=1
dc voffset -5m 5m 5m
let delta_y = v(y)[2] - v(y)[0]
let delta_z = i(vz)[2] - i(vz)[0]
let rx_kohm = 1e-3*delta_y/delta_z
print rx_kohm
.endc
.end
