priphase bias mirror, output currents against the input current at mid-supply

.param ibias=20u

* supplies and input current
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
iin vdd ibias {ibias}

* nmos sinks and pmos sources held at mid-supply through ammeters
vtail mid tail 0
vsink mid sink 0
vbuf mid ibuf 0
vlevel mid biasr 0
vfollow biasu mid 0
vshift biasq mid 0
vfold biasf mid 0
vcascode biasg mid 0

xbias vdd 0 ibias vnb vpc vps tail sink ibuf biasu biasq biasr biasf biasg bias_mirror

.control
set num_threads=1
op
let fold_ratio = i(vfold)/@iin[dc]
let sink_ratio = i(vsink)/@iin[dc]
let tail_ratio = i(vtail)/@iin[dc]
print fold_ratio sink_ratio tail_ratio
.endc
.end
