conveyor block testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=20u
.param vcm={vdd/2}

.include ../cells/bias_mirror.spice
.include ../cells/conveyor.spice

* supplies and bias mirror, wired as in the section
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iref vdd ibias {ibias}
cpad ibias 0 1p
xbias vdd 0 ibias vnb vpc vps tail sink ibuf u q r fold g bias_mirror
vtail tail vcm 0
vibuf ibuf vdd 0

* y from mid-supply through 100 ohm, offset swept
voffset ysrc vcm dc 0
ry ysrc y 100

* x to mid-supply through 10 ohm, meter current leaves the x pin
vx x xs 0
rx xs vcm 10

* z and the summing-node sink each on its own meter to mid-supply
vz z vcm 0
vsink sink vcm 0

xconveyor vdd 0 y x z u q r fold vpc vps g conveyor

.control
set num_threads=1

save all @m.xconveyor.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xconveyor.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc voffset -50m 50m 5m

* points 9, 10 and 11 are y at vcm -5 mV, vcm and vcm +5 mV
let x_current = i(vx)
let z_current = i(vz)
let delta_y = v(y)[11] - v(y)[9]
let delta_x = x_current[11] - x_current[9]
let delta_z = z_current[11] - z_current[9]

* the 10 ohm to mid-supply is taken out of the x pin's resistance
* The x pin also returns the input divider's own current, so the z transconductance is the
* figure that sets the section's zero.
let rx_ohm = delta_y/delta_x - 10
let gx_us = 1e6/rx_ohm
let gz_us = -1e6*delta_z/delta_y
let z_rest_ua = 1e6*z_current[10]
let summing_rest_ua = 1e6*(z_current[10] + i(vsink)[10])
print rx_ohm gx_us gz_us z_rest_ua summing_rest_ua

let xmf_margin = @m.xconveyor.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xconveyor.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xmf_margin_mv = 1e3*vecmin(xmf_margin)
print xmf_margin_mv
.endc

.end
