priphase supply rejection at 1 MHz, and the transfer from vcm ripple to out
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 dc {vdd} ac 1
vsrc src mid dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vdd ripple, inp and vcm clean
ac dec 20 1e5 1e7
meas ac vdd_out find vm(out) at=1e6
meas ac vdd_no find vm(xdut.no) at=1e6
set vdd_gain = "$&vdd_out"
let psrr_db = -20*log10(vdd_out)
let no_ripple_db = 20*log10(vdd_no)
print psrr_db no_ripple_db

* vcm ripple alone, vdd clean
alter @vdd[acmag] = 0
alter @vvcm[acmag] = 1
ac dec 20 1e5 1e7
meas ac vcm_out find vm(out) at=1e6
set vcm_gain = "$&vcm_out"
let vcm_to_out_db = 20*log10(vcm_out)
print vcm_to_out_db

* 50 mV on vdd with 0.2 mV on vcm added in the worst phase
let residue = 50e-3*$vdd_gain + 0.2e-3*$vcm_gain
let psrr_vcm_db = 20*log10(50e-3/residue)
print psrr_vcm_db

* vdd ripple again, on to 20 MHz, for the datasheet curve
* a separate sweep, because widening the first one moves its points and the 1 MHz reading with them
alter @vvcm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 1e5 2e7
wrdata psrr.txt v(vdd) v(out)
.endc
.end
