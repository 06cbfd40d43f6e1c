* ---------------------------------------------------------------------------
* stability_cell.sp   a cell for the probe insertion test
* ---------------------------------------------------------------------------
.subckt amp in out fb vdd vss
xin out fb tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref dref in tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends amp
