priphase model run, section capacitor, plate to plate and each plate to the substrate

vtop top 0 dc {vdd/2} ac 1
vbot bot 0 dc {vdd/2} ac 0
xcap top bot 0 section_cap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let through = i(vbot)
let top_total = -i(vtop)
wrdata top.txt through top_total
alter @vtop[acmag] = 0
alter @vbot[acmag] = 1
ac lin 1 1e6 1e6
let bottom_total = -i(vbot)
wrdata bottom.txt bottom_total
.endc
.end
