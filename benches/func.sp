priphase signed phase of out against inp at the 90 degree frequency
.include ../cells/priphase.spice
.param ibias=20u test_mode=0 fsig=4e6
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1 sin(0 50m {fsig})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal f90, read on -out/inp, which starts at 0 and falls through -90 degrees
ac dec 100 1e5 1e8
let lag = 180/pi*cph(-v(out)/v(inp))
meas ac f90 when lag=-90 cross=1
echo "fsig = $&f90" > fsig.txt

* 50 mV sine at that frequency, twelve periods, the last four read
alterparam fsig = $&f90
reset
let period = 1/f90
let tstep = period/400
let tstop = 12*period
tran $&tstep $&tstop 0 $&tstep
wrdata tran.txt v(inp) v(out)
.endc
.end
