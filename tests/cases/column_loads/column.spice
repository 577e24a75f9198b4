* made-up schematic column
.subckt sram_column BL BLB SE VDD VSS
xcell0 BL BLB SE VDD VSS bitcell
xsense BL BLB SE VDD VSS sense_amp
.ends
