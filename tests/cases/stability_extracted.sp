* ---------------------------------------------------------------------------
* stability_extracted.sp   an extraction of the test cell, devices renamed
* ---------------------------------------------------------------------------
.subckt amp in out fb vdd vss
X0 tail in dref vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 tail fb out vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 out fb tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=2 l=1
.ends amp
