* sense amplifier with isolated inputs
.subckt sense_amp BL BLB SE SAQ SAQB VDD VSS
XMTAIL tail SE VSS VSS sky130_fd_pr__nfet_01v8 L=0.2 W=2.5 nf=1 m=1
XMINR0 xr inr tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 m=1
XMINL0 xl inl tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 m=1
.ends
