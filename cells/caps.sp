* lahqo caps: the two grounded loop capacitors C1 (node 1) and C2 (node 2).
* C1 = C2 so that |io1/io2| = sqrt(gm3 C1 / (gm2 C2)) is one by construction (gm2 = gm3).
* Each is ten cap_mim_m3_1 units of 15 um x 15 um (0.459 pF each at nominal, 4.59 pF in all):
* 4.5 pF sets f = Gm/(2 pi C) = 5 MHz at Gm = 141 uS (architecture, section 4, frequency law).
* Separate instances, so that the later common-centroid layout and the mismatch draw see units.
* Top plate (c0, metal 4) on the node, bottom plate (c1, metal 3) on vss: the bottom plate's
* parasitic to the substrate then loads nothing.
.subckt caps c1 c2 vss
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
