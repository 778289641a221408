.subckt section_cap top bot vss

* four 1.25 pF units, where 24.85 um grows by the kit's 0.15 um to 25 um at 2 fF/um2
xunit1 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xunit2 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xunit3 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xunit4 top bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* vss reaches only the substrate tap ring of the layout, where the extraction puts the bottom
* plate's capacitance to the substrate
.ends
