priphase model run, transconductor and its bias mirror, noise current at the output
.param ibias=20u

vdd vdd 0 {vdd}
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

* input and output tied as in the section, held by a noiseless 1 kOhm sense resistor
vmid mid 0 dc {vdd/2} ac 1
rsense no mid 1k noisy=0
xgm vdd 0 no vcm no tail vps transconductor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(no) vmid dec 20 1e4 2e7
setplot previous
let i_noise = onoise_spectrum/1k
wrdata noise.txt i_noise
.endc
.end
