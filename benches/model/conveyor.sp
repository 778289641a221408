priphase model run, conveyor with its bias mirror, transfer from y to the x and z ports
.param ibias=20u

vdd vdd 0 dc {vdd} ac 0
vvcm vcm_drive 0 {vdd/2}
rvcm vcm_drive vcm 10
iib vdd ibias {ibias}
cpad ibias 0 1p

* the summing-node sink of the mirror sits on z, as in the section
xbias vdd 0 ibias vnb vpc vps tail z ibuf u q r fold g bias_mirror
vtail vdd tail 0
vibuf vdd ibuf 0

* y driven, x to vcm through the meter, z held at mid-supply
vy y 0 dc {vdd/2} ac 1
vx x vcm 0
vz z 0 dc {vdd/2} ac 0
xconveyor vdd 0 y x z u q r fold vpc vps g conveyor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* y to x and z
ac dec 20 1e4 1e8
let i_x = i(vx)
let i_z = -i(vz)
let i_y = -i(vy)
wrdata transfer.txt i_x i_z i_y

* z port admittance
alter @vy[acmag] = 0
alter @vz[acmag] = 1
ac dec 20 1e4 1e8
let y_z = -i(vz)
wrdata admittance.txt y_z

* current pushed into z per volt of supply
alter @vz[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1e4 1e8
let i_push = i(vz)
wrdata supply.txt i_push
.endc
.end
