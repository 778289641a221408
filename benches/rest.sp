priphase rest offset of the summing node after a supply ramp
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 pwl(0 0 2u {vdd})
vsrc src mid dc 0

.control
set num_threads=1
tran 10n 20u 0 10n
let offset = v(xdut.no) - v(vcm)
meas tran no_offset avg offset from=18u to=20u
let rest_offset_mv = no_offset*1e3
print rest_offset_mv
set width=1000
show m : vds vdsat id > show_rest.txt
.endc
.end
