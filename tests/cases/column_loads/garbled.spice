* made-up column extraction with a garbled capacitor
.subckt sram_column BL BLB SE VDD VSS
C0 BL VSS two
.ends
