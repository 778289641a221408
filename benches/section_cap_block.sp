priphase section capacitor, capacitance between the plates from the current into the top plate

* bottom plate driven through a small resistance, top plate held at mid-supply
vtop top 0 {vdd/2}
vbot drive 0 dc {vdd/2} ac 1
rbot drive bot 10
xcap top bot 0 section_cap

.control
set num_threads=1
ac lin 1 1meg 1meg
let admittance = i(vtop)/v(bot)
let cap_pf = 1e12*imag(admittance)/(2*pi*1e6)
print cap_pf
.endc
.end
