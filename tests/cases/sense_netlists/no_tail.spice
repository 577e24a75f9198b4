* sense amplifier netlist without its tail or inputs
.subckt sense_amp BL BLB SE SAQ SAQB VDD VSS
XMLATCH lat latb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
