.subckt transconductor vdd vss inp inn out tail vps

* pair, two gm units a side at half ibias, the density of the x port, own isolated p-well on the tail
* each unit two 3.5 um fingers, as in the conveyor
xm1a1 out inp tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm1a2 out inp tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm1b1 out inp tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm1b2 out inp tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm2a1 d1 inn tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm2a2 d1 inn tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm2b1 d1 inn tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm2b2 d1 inn tail tail sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58

* cascoded pmos load, low-voltage mirror on the vps line, pfet_01v8 for the room its cascodes need at fast process and 105 C
* w/l 16, two a side, holds v_dsat near 0.15 V at 25 uA; 11.3/0.7 doubles the area of 8/0.5 for the
* load's matching, which sets a sixth of the gain's mismatch
xp1a l1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1b l1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt cascodes, one size for both sides, w/l 16 as the load's, v_dsat 0.15 V at ss_cold and 50 uA
xp1c d1 vps l1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2a l2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2b l2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2c out vps l2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vss reaches only the substrate tap ring of the layout
.ends
