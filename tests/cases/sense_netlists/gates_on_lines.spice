* sense amplifier with its input gates on the bit lines
.subckt sense_amp BL BLB SE SAQ SAQB VDD VSS
XMTAIL tail SE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 m=1
XMINL0 xl BL tail VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 m=1
XMINR0 xr BLB tail VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 m=1
.ends
