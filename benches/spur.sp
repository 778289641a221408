priphase output spur from a 25 MHz square on the supply
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd_dc 0 {vdd}
vaggressor vdd vdd_dc pulse(0 50m 0 1n 1n 19n 40n)
vsrc src mid dc 0 sin(0 50m 1e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 4u 0 0.25n
wrdata tran.txt v(inp) v(out)
.endc
.end
