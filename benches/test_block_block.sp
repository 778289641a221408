test_block and section_cap block bench

* corner, supply, temperature and bias
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param ibias=20u
.csparam ibias_value={ibias}

.include ../cells/bias_mirror.spice
.include ../cells/test_block.spice
.include ../cells/section_cap.spice

* supplies
vvdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* bias from the section's own mirror; its pin is the cascode gate line
iref vdd vncas dc {ibias}
cpad vncas 0 1p
xbias vdd 0 vncas vnb vpc vps vdd vdd vdd 0 0 vdd 0 0 bias_mirror

* select levels
vsel_high sel_high 0 {vdd}
vsel_low sel_low 0 0

* normal mode
vdd_normal vdd_n 0 {vdd}
rtsel_n sel_low tsel_n 1k
rtselb_n sel_high tselb_n 1k
vinp_n inp_n 0 dc {vdd/2} ac 1
vnc_n nc_n 0 dc {vdd/2+1m} ac 1
vcm_n vcm_n 0 {vdd/2}
vimon_n imon_n 0 {vdd/2}
xnormal vdd_n 0 inp_n nc_n vcm_n tsel_n tselb_n imon_n vnb vncas test_block

* test mode
vdd_test vdd_t 0 {vdd}
rtsel_t sel_high tsel_t 1k
rtselb_t sel_low tselb_t 1k
vinp_t inp_t 0 {vdd/2}
vnc_t nc_t 0 {vdd/2+1m}
vcm_t vcm_t 0 {vdd/2}
vimon_t imon_t 0 {vdd/2}
xtest vdd_t 0 inp_t nc_t vcm_t tsel_t tselb_t imon_t vnb vncas test_block

* both selects high, input 50 mV off mid-supply
vsignal signal 0 {vdd/2+50m}
vdd_high vdd_h 0 {vdd}
rtsel_h sel_high tsel_h 1k
rtselb_h sel_high tselb_h 1k
rinp_h signal inp_meter_h 100
vinp_h inp_meter_h inp_h 0
rcm_h mid vcm_h 10
vimon_h imon_h 0 {vdd/2}
xhigh vdd_h 0 inp_h nc_h vcm_h tsel_h tselb_h imon_h vnb vncas test_block

* both selects low
vdd_low vdd_l 0 {vdd}
rtsel_l sel_low tsel_l 1k
rtselb_l sel_low tselb_l 1k
rinp_l signal inp_meter_l 100
vinp_l inp_meter_l inp_l 0
rcm_l mid vcm_l 10
vimon_l imon_l 0 {vdd/2}
xlow vdd_l 0 inp_l nc_l vcm_l tsel_l tselb_l imon_l vnb vncas test_block

* section capacitor, plates driven in turn
vtop top 0 dc 0 ac 1
vbottom bottom 0 0
xcap top bottom 0 section_cap
vtop2 top2 0 0
vbottom2 bottom2 0 dc 0 ac 1
xcap2 top2 bottom2 0 section_cap

.control
set num_threads=1

op
let series_ron = (v(nc_n) - v(inp_n)) / (-i(vnc_n))
let shunt_ron = (v(nc_t) - v(vcm_t)) / (-i(vnc_t))
let both_high_inp_current = i(vinp_h)
let both_high_supply_current = -i(vdd_high)
let both_low_inp_current = i(vinp_l)
let both_low_supply_current = -i(vdd_low)
let both_high_imon = -i(vimon_h)
let both_low_imon = -i(vimon_l)
print series_ron shunt_ron
print both_high_inp_current both_high_supply_current both_high_imon both_low_inp_current both_low_supply_current both_low_imon

ac lin 1 1meg 1meg
let omega = 2 * pi * frequency
let cap_nc = real(-imag(i(vnc_n)) / omega)
let cap_inp = real(-imag(i(vinp_n)) / omega)
let section_cap = real(-imag(i(vtop)) / omega)
let section_cap_bottom = real(-imag(i(vbottom2)) / omega) - section_cap
print cap_nc cap_inp section_cap section_cap_bottom

foreach bias 2u 20u 50u
  alterparam ibias = $bias
  reset
  op
  let imon_{$bias} = -i(vimon_t)
  let imon_error_{$bias} = imon_{$bias} / ibias_value - 1
  let imon_off_{$bias} = -i(vimon_n)
  print imon_{$bias} imon_error_{$bias} imon_off_{$bias}
end
.endc

.end
