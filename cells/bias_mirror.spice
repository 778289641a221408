.subckt bias_mirror vdd vss ibias vnb vpc vps tail sink ibuf biasu biasq biasr biasf biasg

* cascodes are 8/0.5 unless noted: short, because they only need a v_dsat under 0.15 V at 12.5 uA

* input leg, stacked diodes; the pin is the cascode gate line, so cascoded copies see exactly the diode v_ds
* lvt cascode at w/l 32 keeps the pin low enough for the copies' cascodes to stay saturated at ss_cold and 50 uA
* units are nfet 16/2 and pfet 96/6 at ibias/4, w/l 8 and 16 for a v_dsat near 0.1 V at 12.5 uA
* the nfet is 2 um long so that copies anywhere from 0.2 to 1.2 V of v_ds agree within a few percent
* the pfet is 6 um long because its output conductance carried vdd ripple into the conveyor at 2 uA,
* and its area keeps the fold source and the feeds within the mismatch that the flat rows allow
xci1 ibias ibias vnb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xci2 ibias ibias vnb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xci3 ibias ibias vnb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xci4 ibias ibias vnb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xni1 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xni2 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xni3 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xni4 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos cascode gate, a diode of a sixteenth of the lvt copies' w/l on one nmos unit
xpcd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpc vpc vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode gate of the pfet_01v8 mirrors, an lvt diode like their lvt cascodes, on one nmos unit
* w/l 1 is the middle of a narrow window: at 0.42 vps sat on its sink at ss_cold and 50 uA,
* at 1.4 the mirrors came within 6 mV of triode at ss_cold and 2 uA
xpsd vps vps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnps vps vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos line, one unit fed by one nmos unit, low-voltage diode so that its v_sd matches the copies near vdd
xpd pd vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
xpdc vpb vpc pd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcf vpb ibias nfd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnf nfd vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* transconductor tail, four units, no room for a cascode at ss_cold
xnt1 tail vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnt2 tail vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnt3 tail vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnt4 tail vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* constant sink at the summing node, balances the fold source, six units as the fold has
* cascoded from the ibias line like the input leg, so that the units' drains sit at the diode's v_ds
xns1 sinkc vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns2 sinkc vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns3 sinkc vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns4 sinkc vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns5 sinkc vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xns6 sinkc vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsc1 sink ibias sinkc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsc2 sink ibias sinkc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsc3 sink ibias sinkc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsc4 sink ibias sinkc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsc5 sink ibias sinkc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsc6 sink ibias sinkc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer bias, half the input (two units' w at the unit length), not ratio critical
xcb ibuf ibias nb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb nb vnb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* conveyor level shift and flipped follower, one unit each
* no cascode on the follower's feed, because q sits as little as 0.2 V below vdd at ss_cold and 50 uA
xpu biasu vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
xpq biasq vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
* sink of the follower's level shift
xnr biasr vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* fold source, six units, so the folding cascode rests at twice the sourcing half's current
* at four the fold swung unevenly, and these drains passed its second harmonic into z
xpf1 biasf vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
xpf2 biasf vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
xpf3 biasf vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
xpf4 biasf vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
xpf5 biasf vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74
xpf6 biasf vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74

* conveyor cascode gate, one unit into a diode on the loop's source node
xpg biasg vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6 ad=27.84 as=27.84 pd=193.74 ps=193.74

* start-up kick
* a supply ramp leaves k low while the pmos line is off, so the kick pulls vpb down; once the line
* conducts, the sensor charges k to vdd and the kick is off, and at rest neither carries current
* small sensor, because its gate load on vpb, bootstrapped to vdd, cost 2 to 4 dB of the ripple at
* the summing node at 2 uA; kick 2/1, because at 2/0.5 NO rose 0.33 V at ff_hot after the ramp
xsp k vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds k low against the sensor's drain junction while vdd ramps
xck vss k vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick vss k vpb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
