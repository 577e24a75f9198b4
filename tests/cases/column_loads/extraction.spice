* made-up column extraction for the load tests
.subckt sram_column BL BLB SE VDD VSS
X0 xsense_lat SE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 BL VDD xcell0_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 BL VSS 2f
C1 BL BLB 500a
C2 BLB VSS 1.5e-15
C3 SE VDD 3f
C4 xsense_lat VSS 0.25f
C5 xcell0_q BL 100a
.ends
