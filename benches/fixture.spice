* clean mid-supply: vcm through 10 ohm, inp from the 100 ohm source at src
vvcm vcm_drive 0 {vdd/2}
rvcm vcm_drive vcm 10
vmid mid 0 {vdd/2}
rsrc src inp 100

* bias current from a source at vdd, with the pad
iib vdd ibias {ibias}
cpad ibias 0 1p

* test selects through 1k; tselb is driven from vdd, so it carries any supply ripple
vtsel tsel_drive 0 {test_mode*vdd}
rtsel tsel_drive tsel 1k
vtselb tselb_drive vdd {-test_mode*vdd}
rtselb tselb_drive tselb 1k
rimon imon vcm 1meg

* load
cload out vcm 2p
rload out vcm 20k

xdut vdd 0 inp vcm out ibias tsel tselb imon priphase
