* --------------------------------------------------------------------------------------------
* caps.sp: loop capacitors C1 and C2
* --------------------------------------------------------------------------------------------
* Ten 15 x 15 um MIM units each (4.59 pF at nominal) set f = Gm / (2 pi C) = 5 MHz at 141 uS.
* The units stay separate instances for the common-centroid array. Top plates sit on the nodes,
* so the bottom plate's substrate parasitic loads nothing.
.subckt caps c1 c2 vss
* C1 units
xa0 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xa9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* C2 units
xb0 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb1 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb3 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb4 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb5 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb6 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb7 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb8 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xb9 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends caps
