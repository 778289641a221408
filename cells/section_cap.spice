.subckt section_cap top bot vss

* four 1.25 pF units, where 24.85 um grows by the kit's 0.15 um to 25 um at 2 fF/um2
xunit1 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xunit2 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xunit3 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xunit4 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* bottom plate to substrate
* The kit's model leaves this out. A 2 by 2 array 2 um apart with 0.14 um of metal3 margin is a 52 um plate
* (2704 um2, 208 um), taken at the nominal metal3 to substrate figures of the kit's Magic extraction rules
* (12.37 aF/um2 area, 40.99 aF/um perimeter).
cbottom bot vss 42f

.ends
