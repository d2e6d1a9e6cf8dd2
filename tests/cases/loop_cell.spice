* ----------------------------------------------------------------------------
* loop_cell.spice    Two diode-connected halves behind switches
* ----------------------------------------------------------------------------
.subckt pair inp inn az vdd vss
xa   outp  inp   tail  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15
xb   outn  inn   tail  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15
xsa  inp   az    outp  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
xsb  inn   az    outn  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
.ends pair
