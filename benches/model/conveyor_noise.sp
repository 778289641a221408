priphase model run, conveyor and its bias mirror, noise current at z
.param ibias=20u

vdd vdd 0 {vdd}
vvcm vcm_drive 0 {vdd/2}
rvcm vcm_drive vcm 10
iib vdd ibias {ibias}
cpad ibias 0 1p
xbias vdd 0 ibias vnb vpc vps tail z ibuf u q r fold g bias_mirror
vtail vdd tail 0
vibuf vdd ibuf 0

* y held at mid-supply, z to mid-supply through a noiseless 1 kOhm sense resistor
vy y 0 dc {vdd/2} ac 1
vmid mid 0 {vdd/2}
rsense z mid 1k noisy=0
xconveyor vdd 0 y vcm z u q r fold vpc vps g conveyor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(z) vy dec 20 1e4 2e7
setplot previous
let i_noise = onoise_spectrum/1k
wrdata noise.txt i_noise
.endc
.end
