priphase supply power after a supply ramp
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 pwl(0 0 2u {vdd})
vsrc src mid dc 0

.control
set num_threads=1
tran 10n 20u 0 10n
let supply_power = -v(vdd)*i(vdd)
let vcm_power = -v(vcm_drive)*i(vvcm)
let supply_current = -i(vdd)
meas tran p_vdd avg supply_power from=15u to=20u
meas tran p_vcm avg vcm_power from=15u to=20u
meas tran i_vdd avg supply_current from=15u to=20u
let idd_ua = i_vdd*1e6
print idd_ua
let vcm_uw = p_vcm*1e6
print vcm_uw
let power_mw = (p_vdd + p_vcm)*1e3
print power_mw
.endc
.end
