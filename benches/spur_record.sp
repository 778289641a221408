priphase output spur against the frequency of a square on the supply
.include ../cells/priphase.spice
.param ibias=20u test_mode=0 fagg=25e6
.include fixture.spice

* 50 mV square of 1 ns edges at fagg, as in benches/spur.sp
vdd vdd_dc 0 {vdd}
vaggressor vdd vdd_dc pulse(0 50m 0 1n 1n {0.5/fagg-1n} {1/fagg})
vsrc src mid dc 0 sin(0 50m 1e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pulse = @vaggressor[pulse]
let fagg_hz = 1/pulse[6]
echo "fagg = $&fagg_hz" > fagg.txt
tran 0.25n 4u 0 0.25n
wrdata tran.txt v(inp) v(out)
.endc
.end
