priphase 90 degree frequency against bias
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e4 1e8
wrdata tune.txt v(inp) v(out)
.endc
.end
