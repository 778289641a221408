priphase test-mode dc gain read with 5 mV steps
.include ../cells/priphase.spice
.param ibias=20u test_mode=1
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0

.control
set num_threads=1
dc vsrc -5m 5m 10m
let gain_dc = abs((v(out)[1] - v(out)[0])/10m)
print gain_dc
.endc
.end
