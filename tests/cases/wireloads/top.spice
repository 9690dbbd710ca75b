.subckt bosvc VDD VSS X1 D R
XB D X1 VDD bosvc_blk
.ends bosvc
