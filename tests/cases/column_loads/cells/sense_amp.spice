.subckt sense_amp BL BLB SE VDD VSS
XM1 lat SE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
