priphase model run, buffer with its bias mirror and load, gain, input admittance, supply and noise
.param ibias=20u

vdd vdd 0 dc {vdd} ac 0
vvcm vcm_drive 0 {vdd/2}
rvcm vcm_drive vcm 10
iib vdd ibias {ibias}
cpad ibias 0 1p
xbias vdd 0 ibias vnb vpc vps tail sink ibuf u q r fold g bias_mirror
vtail vdd tail 0
vsink vdd sink 0
vu u 0 0
vq q 0 0
vr vdd r 0
vfold fold 0 0

vin in 0 dc {vdd/2} ac 1
xbuffer vdd 0 in out ibuf buffer
cload out vcm 2p
rload out vcm 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain and input admittance
ac dec 20 1e4 1e8
let gain = v(out)
let y_in = -i(vin)
wrdata transfer.txt gain y_in

* output per volt of supply, input held
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1e4 1e8
let supply_gain = v(out)
wrdata supply.txt supply_gain

* output noise with the input held, load included
alter @vdd[acmag] = 0
alter @vin[acmag] = 1
noise v(out) vin dec 20 1e4 2e7
setplot previous
let v_noise = onoise_spectrum
wrdata noise.txt v_noise
.endc
.end
