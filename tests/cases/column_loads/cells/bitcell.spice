.subckt bitcell BL BLB WL VDD VSS
XM1 q WL BL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
