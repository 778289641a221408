priphase model run, transconductor with its bias mirror, transfer and port admittances
.param ibias=20u

vdd vdd 0 dc {vdd} ac 0
vvcm vcm_drive 0 {vdd/2}
rvcm vcm_drive vcm 10
iib vdd ibias {ibias}
cpad ibias 0 1p
xbias vdd 0 ibias vnb vpc vps tail sink ibuf u q r fold g bias_mirror
vsink vdd sink 0
vibuf vdd ibuf 0
vu u 0 0
vq q 0 0
vr vdd r 0
vfold fold 0 0

* positive input and output held apart, both at mid-supply
vin inp 0 dc {vdd/2} ac 1
vout out 0 dc {vdd/2} ac 0
xgm vdd 0 inp vcm out tail vps transconductor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input to output, and the input's own admittance
ac dec 20 1e4 1e8
let gm = -i(vout)
let y_in = -i(vin)
wrdata transfer.txt gm y_in

* output admittance
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac dec 20 1e4 1e8
let y_out = -i(vout)
let y_back = -i(vin)
wrdata admittance.txt y_out y_back

* current pushed into the output per volt of supply
alter @vout[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1e4 1e8
let i_push = i(vout) + i(vin)
wrdata supply.txt i_push
.endc
.end
