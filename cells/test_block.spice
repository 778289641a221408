.subckt test_block vdd vss inp nc vcm tsel tselb imon vnb vncas

* series gate
* lvt at minimum length because mid-supply at ss_cold leaves only 0.2 V of overdrive, and 184 um gives 25 ohm there
xseries_n nc tselb inp inp sky130_fd_pr__nfet_01v8_lvt w=184 l=0.35 nf=16 ad=26.68 as=30.02 pd=188.64 ps=212.22
* kept narrow, because the nfet carries the current at mid-supply in every corner
* well on vdd, so it never forward-biases when inp and nc part and puts no well junction on inp
xseries_p nc tsel inp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* isolated p-well under the 16 fingers, about 14.5 um square with its tap ring (210 um2, 58 um)
* linear estimate at 0.9 V reverse, because the kit's pw2dn diode model leaked in reverse inside the section
cwell_series inp vdd 76f

* shunt gate
* body on vss because its source sits on vcm, and 40 um gives under 300 ohm at ss_cold
xshunt_n nc tsel vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* minimum useful size, it only adds load on nc in normal mode
xshunt_p nc tselb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* imon copy
* four unit devices of the bias mirror, each its own instance for its own mismatch draw
xunit1 mirror vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit2 mirror vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit3 mirror vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit4 mirror vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same lvt cascode as the input leg, so the unit drains sit at the diode v_gs
xcascode copy vncas mirror vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 0.14 V drop at 50 uA at ss_cold, tens of pA off at ss_hot
xswitch imon tsel copy vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cmirror mirror vss 5f
ccopy copy vss 3f

.ends
