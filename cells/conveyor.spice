.subckt conveyor vdd vss y x z u q r fold vpc vps

* y follower, flipped so that s sinks the loop current at a fixed v_gs
* gm unit 7/1.4: w/l 5 holds f90 above 6 MHz at ss_hot and 50 uA, and 10 um2 halves the threshold
* mismatch variance of the loop, which sets the rest current and with it Rx gm
xmf q y s s sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* level shift from q to the shunt's gate, one gm unit on a unit of current, body on its source
* without it the follower's v_ds, v_gs(shunt) + v_gs(follower) - vcm, is gone at fast process, 105 C and 1.98 V
xls vdd q r r sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* gate capacitance on q, the loop's dominant pole, because the level shift adds a pole at r
xcq vss q vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt, wide so that q stays under the feed's headroom at ss_cold and 50 uA
xmsh s r vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* translinear level shift, two gm units at the loop current, so u sits one v_gs above y
xma a a s s sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmb u u a a sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58

* x port
* source follower into x, one gm unit at a quarter of ibias, half of one pair side
xmu fold u x x sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* sinking half: gate on x, source on s, one gm unit, closes the translinear loop with xmf
xmn nn x s s sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58

* sinking half, sensed at nn by a low-voltage diode so that its v_ds matches the cascoded copy into z
* pfet_01v8, because the lvt device needs only 0.09 V of v_sg at fast process and 105 C, which leaves its cascode no room
* w/l 32 keeps v_dsat near 0.1 V at 12 uA; 22.6/0.7 doubles the area of 16/0.5 for the mirror's
* matching, at twice the gate capacitance on nn
xpn nd nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode of the sensing diode, 4/0.5 as on the copy into z, short for little capacitance on nn and z, v_dsat 0.15 V at ss_cold and 50 uA
* lvt cascodes on vps, because a pfet_01v8 cascode needs 1.4 V of v_sg at ss_cold and 50 uA
xpnc nn vps nd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy for the sink at x; only the dc balance at vcm depends on it
xpn2 dd nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
* long channel, because md sits at vcm and dd at one v_gs
xdd dd dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd x dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverted z
* sinking half sourced into z through a cascode
xpn3 zc nn vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn3c z vps zc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* folding cascode, passes the fold current less the follower current to z, wide for v_dsat at 40 uA
xpc z vpc fold vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
