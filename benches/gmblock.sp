priphase transconductor alone, current into its output against the voltage on its positive input
.include ../cells/priphase.spice
.param ibias=20u

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib vdd ibias {ibias}
cpad ibias 0 1p
xbias vdd 0 ibias vnb vpc vps tail sink ibuf 0 0 vdd 0 0 bias_mirror
vsink sink vdd 0
vibuf ibuf vdd 0
vno no vcm dc 0
vout out vcm dc 0
xgm vdd 0 no vcm out tail vps transconductor

.control
set num_threads=1
dc vno -20m 20m 1m
* i(vout) is what the output pushes into the node, so it must fall as the positive input rises
let into_node = i(vout)
let slope = deriv(into_node)
let sink_us = -1e6*slope[20]
let sink_min_us = -1e6*vecmax(slope)
print sink_us sink_min_us
.endc
.end
