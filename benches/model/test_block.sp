priphase model run, test block in normal mode, series gate between inp and nc
.param ibias=20u test_mode=0

vdd vdd 0 {vdd}
vvcm vcm_drive 0 {vdd/2}
rvcm vcm_drive vcm 10
iib vdd ibias {ibias}
cpad ibias 0 1p
xbias vdd 0 ibias vnb vpc vps tail sink ibuf u q r fold g bias_mirror
vtail vdd tail 0
vsink vdd sink 0
vibuf vdd ibuf 0
vu u 0 0
vq q 0 0
vr vdd r 0
vfold fold 0 0

vtsel tsel_drive 0 {test_mode*vdd}
rtsel tsel_drive tsel 1k
vtselb tselb_drive vdd {-test_mode*vdd}
rtselb tselb_drive tselb 1k

* both gate ends held at mid-supply, the pad held by the tester's meter
vinp inp 0 dc {vdd/2} ac 1
vnc nc 0 dc {vdd/2} ac 0
vimon imon 0 {vdd/2}
xtest vdd 0 inp nc vcm tsel tselb imon vnb ibias test_block

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1e4 1e7
let through = i(vnc)
let inp_total = -i(vinp)
wrdata inp.txt through inp_total
alter @vinp[acmag] = 0
alter @vnc[acmag] = 1
ac dec 10 1e4 1e7
let nc_total = -i(vnc)
let back = i(vinp)
wrdata nc.txt nc_total back

* copy ratio of the bias read, for the record only
alterparam test_mode = 1
reset
op
let imon_ratio = -i(vimon)/@iib[dc]
print imon_ratio
.endc
.end
