.subckt conveyor vdd vss inp x z u q r fold vpc vps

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
xmsh s r vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
xmn1 nn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn2 nn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn3 nn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmn4 nn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58

* the follower's drain held at nn's level, so xmf and xmn run at one v_ds
* xgr carries the sensing device xpnb's current into nn, so g sits one v_gs above nn, and
* xmfc at the same current and size puts fd at nn; both bodies on vss, whose sources sit at nn
* 2.5/0.5 keeps g's pole far above the follower loop, at 7/1.4 that loop rang near 70 MHz
xgr g g nn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xmfc q g fd vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* the lower level-shift diode's drain held at nn's level the same way, so the loop's lower
* devices run at one v_ds and the sourcing half meets the sinking half at rest; the size of
* xmfc, whose current it carries
xmac a g ma vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* sinking half, sensed at nn by a low-voltage diode so that its v_ds matches the cascoded copy into z
* pfet_01v8, because the lvt device needs only 0.09 V of v_sg at fast process and 105 C, which leaves its cascode no room
* w/l 32 keeps v_dsat near 0.1 V at 12 uA; 22.6/0.7 doubles the area of 16/0.5 for the mirror's
* matching, at twice the gate capacitance on nn
xpn nd nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
* no cascode on xpnb, because g sits one v_gs above nn, and a cascode there left the device
* in triode at ss_cold and 50 uA
xpnb g nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode of the sensing diode, 4/0.5 as on the copy into z, short for little capacitance on nn and z, v_dsat 0.15 V at ss_cold and 50 uA
* lvt cascodes on vps, because a pfet_01v8 cascode needs 1.4 V of v_sg at ss_cold and 50 uA
xpnc nn vps nd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
