.subckt conveyor vdd vss inp x z u q r fold vpc vps g

* divider from inp to the x port's vcm, k = 0.5, so the loop sees half the signal
* four identical res_high_po segments a leg, 1.41 um for matching at a small count, about
* 2.7 kohm each with its head, so the thevenin resistance at y stays near 5.4 kohm
xrt1 inp d1 vss sky130_fd_pr__res_high_po_1p41 l=10.6
xrt2 d1 d2 vss sky130_fd_pr__res_high_po_1p41 l=10.6
xrt3 d2 d3 vss sky130_fd_pr__res_high_po_1p41 l=10.6
xrt4 d3 y vss sky130_fd_pr__res_high_po_1p41 l=10.6
xrb1 y e1 vss sky130_fd_pr__res_high_po_1p41 l=10.6
xrb2 e1 e2 vss sky130_fd_pr__res_high_po_1p41 l=10.6
xrb3 e2 e3 vss sky130_fd_pr__res_high_po_1p41 l=10.6
xrb4 e3 x vss sky130_fd_pr__res_high_po_1p41 l=10.6
* speed-up capacitor across the upper leg, about 0.2 pF against some 0.1 pF at y, so y leads a
* little at 20 MHz and takes back the lag of the x port and the z mirror
xcomp y inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* y follower, flipped so that s sinks the loop current at a fixed v_gs
* gm unit 7/1.4: w/l 5 holds f90 above 6 MHz at ss_hot and 50 uA, and 10 um2 halves the threshold
* mismatch variance of the loop, which sets the rest current and with it Rx gm
* every unit is two 3.5 um fingers, as drawn, because the kit bins 3.5 and 7 um apart and the
* pair must see the x port's own width
xmf1 fd y s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmf2 fd y s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* level shift from q to the shunt's gate, one gm unit on a unit of current, body on its source
* without it the follower's v_ds, v_gs(shunt) + v_gs(follower) - vcm, is gone at fast process, 105 C and 1.98 V
xls1 vdd q r r sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xls2 vdd q r r sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* gate capacitance on q, the loop's dominant pole, because the level shift adds a pole at r
xcq vss q vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt, wide so that q stays under the feed's headroom at ss_cold and 50 uA
* short, because at 0.35 um its threshold holds q up at fast process, 105 C and 2 uA, where the
* follower and its cascode share q - s, while w/l 37 keeps its v_dsat down at slow process and 50 uA
xmsh s r vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58

* translinear level shift, two gm units at the loop current, so u sits one v_gs above y
xma1 ma a s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xma2 ma a s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmb1 u u a a sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmb2 u u a a sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58

* x port, two gm units a half at twice the loop current, so 1/Rx of the port is twice
* that of one unit pair and k times it is gm
* source follower into x
xmu1 fold u x x sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmu2 fold u x x sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmu3 fold u x x sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmu4 fold u x x sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* sinking half: gate on x, source on s, closes the translinear loop with xmf
xmn1 mn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn2 mn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn3 mn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn4 mn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58

* loop drains, a step above s
* g is a diode on s fed by a unit of its own, so the cascodes' sources sit at s plus the v_gs of
* xgd less their own, which tracks the loop devices' v_dsat; no drain of the loop follows vdd
* xgd at 14 times the cascodes' density sets the step: about 0.09 V at fast process, 105 C and
* 2 uA, the most that q - s leaves the follower and its cascode, and 0.11 to 0.22 V at 20 and 50 uA
xgd g g s vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* g held by about 1 pF of gate, because g follows s through xgd and, fed back through xmfc,
* that path rang the follower loop near 67 MHz; 8/3.75 draws as two 4 um fingers in the row
xcg1 vss g vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg2 vss g vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg3 vss g vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg4 vss g vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
* w/l 18 for little v_dsat, 0.5 um for little capacitance on fd inside the follower loop
xmfc q g fd vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmac a g ma vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* the sinking half's cascode at 3.3 times lower density, so mn sits a little above fd and ma
* at the density of xmfc the cascode's v_gs swing moved the sinking half's v_ds against its
* current, which took 2 to 3% off the dc gain and raised hd2 at tt from 0.5 to 1.3%
* 30 um rather than 22, because the sinking half then keeps enough v_ds at slow process and
* 50 uA for the dc gain to stay above -1 dB on the drawn core
xmnc1 nn g mn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmnc2 nn g mn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* sinking half, sensed at nn by a low-voltage diode so that its v_ds matches the cascoded copy into z
* pfet_01v8, because the lvt device needs only 0.09 V of v_sg at fast process and 105 C, which leaves its cascode no room
* w/l 32 keeps v_dsat near 0.1 V at 12 uA; 22.6/0.7 doubles the area of 16/0.5 for the mirror's
* matching, at twice the gate capacitance on nn
xpn nd nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpnb nd nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascodes of the sensing diode, 4/0.5 as on the copy into z, short for little capacitance on nn and z, v_dsat 0.15 V at ss_cold and 50 uA
* lvt cascodes on vps, because a pfet_01v8 cascode needs 1.4 V of v_sg at ss_cold and 50 uA
xpnc nn vps nd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpncb nn vps nd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy for the sink at x, two devices as in the sensing pair; only the dc balance at vcm depends on it
xpn2 dd nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn2b dd nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
* long channel, because md sits at vcm and dd at one v_gs
xdd dd dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddb dd dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd x dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdb x dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverted z
* sinking half sourced into z through cascodes, two devices as in the sensing pair
xpn3 zc nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn3b zc nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn3c z vps zc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn3cb z vps zc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* folding cascode, passes the fold current less the follower current to z, wide for v_dsat at 40 uA
xpc z vpc fold vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* second device, so the cascode runs at xpdc's density on the six-unit fold and the fold rests at xpd's drain level
xpcb z vpc fold vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
