priphase model run, whole section, response, supply, noise and the two test reads
.include ../../cells/priphase.spice
.param ibias=20u test_mode=0
.include ../fixture.spice

vdd vdd 0 dc {vdd} ac 0
vsrc src mid dc 0 ac 1

* the tester's meter holds the pad at mid-supply during the bias read
vimon mid imon 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal mode
ac dec 100 1e4 1e8
wrdata response.txt v(inp) v(out)
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e6 1e6
wrdata supply.txt v(out)
alter @vdd[acmag] = 0
alter @vsrc[acmag] = 1
noise v(out) vsrc dec 20 1e4 2e7
let noise_uvrms = onoise_total*1e6
print noise_uvrms

* test mode, dc gain with 5 mV steps and the bias read at rest
alterparam test_mode = 1
reset
dc vsrc -5m 5m 5m
let gain_read = (v(out)[2] - v(out)[0])/10m
let imon_read = i(vimon)[1]
print gain_read imon_read
.endc
.end
