priphase saturation margin of every device over +-50 mV at the input
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0

.control
set num_threads=1
set width=1000
alter vsrc dc = -50m
op
show m : vds vdsat id > show_low.txt
alter vsrc dc = 0
op
show m : vds vdsat id > show_rest.txt
alter vsrc dc = 50m
op
show m : vds vdsat id > show_high.txt
.endc
.end
