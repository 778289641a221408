priphase buffer alone with its load, tracking over +-50 mV at its input
.include ../cells/priphase.spice
.param ibias=2u

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
iib vdd ibias {ibias}
cpad ibias 0 1p
xbias vdd 0 ibias vnb vpc vps vdd vdd ibuf 0 0 vdd 0 0 bias_mirror
vin in mid dc 0
xbuffer vdd 0 in out ibuf buffer
cload out mid 2p
rload out mid 20k

.control
set num_threads=1
dc vin -50m 50m 5m
let slope = deriv(v(out))
let follower_margin = @m.xbuffer.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuffer.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let shunt_margin = @m.xbuffer.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuffer.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let follower_margin_mv = 1e3*vecmin(follower_margin)
let shunt_margin_mv = 1e3*vecmin(shunt_margin)
let gain_min_db = 20*log10(vecmin(slope))
let out_level = v(out)[10]
print follower_margin_mv shunt_margin_mv gain_min_db out_level
.endc
.end
