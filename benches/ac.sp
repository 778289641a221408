priphase gain from the source's open-circuit voltage to out
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1e4 2.1e7
wrdata ac.txt v(src) v(mid) v(inp) v(out)
meas ac gain_max_db max vdb(out) from=1e4 to=2e7
meas ac gain_min_db min vdb(out) from=1e4 to=2e7
meas ac gain_10k_db find vdb(out) at=1e4
meas ac gain_20meg_db find vdb(out) at=2e7
.endc
.end
