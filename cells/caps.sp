* --------------------------------------------------------------------------------------------
* caps.sp: loop capacitors C1 and C2
* --------------------------------------------------------------------------------------------
* Ten 14.6 x 14.6 um MIM units each (4.70 pF extracted) set 5 MHz near code 66 at tt. At 15 x 15 um
* the OTA's larger lead capacitor moved the tt trim to code 70, where the supply drew 1.2001 mA.
* The units stay separate instances for the common-centroid array. Top plates sit on the nodes,
* so the bottom plate's substrate parasitic loads nothing.
.subckt caps c1 c2 vss
* C1 units
xa0 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xa9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
* C2 units
xb0 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb1 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb3 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb4 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb5 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb6 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb7 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb8 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xb9 c2 vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
.ends caps
