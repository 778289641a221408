.subckt buffer vdd vss in out ibn

* bias diode, half a unit, takes ibias/2 from ibn
xpd ibn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* follower source, 2 units so it copies 2 x ibias
* unit width holds vdsat near 0.2 V at 50 uA per unit, for headroom at ss and 1.62 V
* 1 um long, because the follower's current, and with it out, moves with the source's output conductance
xp1a x ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp1b x ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp1c x ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* level shift bias, half a unit gives ibias/2 into the nfet diode
xp3 nb ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* long diode so the copies below match at low current
xn4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two copies sink ibias through the level shift
xn5a y nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5b y nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation zero, fed with 2 x ibias
* the diode at z sets the series resistance 1/gm, which tracks ibias, so the
* zero follows the loop over the whole bias range
xpza z ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpzb z ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* w/l 20 in total, weak inversion at 2 uA and moderate at 50 uA
xnza z z vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnzb z z vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnzc z z vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnzd z z vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 4 pF, top plate on the high-impedance node
xcc x z sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* follower, isolated p-well tied to out
* 50 um total holds out near 0.19 V at 100 uA and ss_cold, l 0.5 keeps cin under 20 fF
xm1a x in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b x in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1c x in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1d x in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1e x in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* p-well to deep n-well junction of the follower well, about 14 um x 10 um, linear estimate at 1.4 V reverse
cwell_out out vdd 45f

* level shift, wide so its vgs grows little from 1 to 100 uA
* drain on x, not vdd, so that vdd ripple reaches y only through the follower's feed
xm3a x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3d x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3e x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3f x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3g x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3h x x y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* shunt, minimum length to keep the gate capacitance on y small
* three devices for supply rejection at 2 uA; a fourth left the follower 44 mV of margin at ff, 105 C
xm2a out y vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b out y vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c out y vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
cwx x vss 5f
cwy y vss 5f
cwz z vss 3f
cwnb nb vss 2f
cwibn ibn vss 5f
cwin in vss 1f
* estimated bottom-plate capacitance of the mim (metal3 over field)
cbz z vss 70f

.ends
