priphase model run, transconductance against the bias current, the block law that the bias read uses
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

vin inp 0 dc {vdd/2}
vout out 0 dc {vdd/2}
xgm vdd 0 inp vcm out tail vps transconductor
.csparam low={vdd/2 - 5m}
.csparam high={vdd/2 + 5m}

.control
set num_threads=1
* +-5 mV on the positive input, as the dc gain read steps inp
foreach bias 1e-6 1.4e-6 2e-6 2.8e-6 4e-6 5.6e-6 8e-6 1.1e-5 1.6e-5 2.2e-5 3.2e-5 4.5e-5 6.4e-5
  alter iib dc = $bias
  dc vin $&low $&high 10m
  let law_gm = -(i(vout)[1] - i(vout)[0])/10m
  echo "law $bias $&law_gm"
end
.endc
.end
