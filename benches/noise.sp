priphase output noise from 10 kHz to 20 MHz
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc dec 20 1e4 2e7
setplot noise2
let vout_uvrms = onoise_total*1e6
print vout_uvrms
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
