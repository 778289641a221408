priphase transconductor alone, current into its output against the voltage on its positive input
.param ibias=20u

* supplies, tail sink and cascode line, as the bias mirror feeds them
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
itail tail 0 {ibias}
ivps vps 0 {ibias/4}
xpsd vps vps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inn and out held at mid-supply, inp about it
vin inp mid dc 0
vout out mid 0
xgm vdd 0 inp mid out tail vps transconductor

.control
set num_threads=1
dc vin -5m 5m 5m
* i(vout) is the current the output pushes into the node, so it falls as inp rises
let out_current = i(vout)
let gm_us = -1e6*(out_current[2] - out_current[0])/(v(inp)[2] - v(inp)[0])
print gm_us
.endc
.end
