* ----------------------------------------------------------------------------
* sram_column_sch.spice: schematic column with estimated wire loads
* ----------------------------------------------------------------------------

.subckt sram_column_sch BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 PCB WEN DIN SE SAQ SAQB VDD VSS

xcolumn BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PCB WEN DIN SE SAQ SAQB VDD VSS sram_column

* estimated wire capacitance of each bit line, 16 cell pitches
cwire_bl  BL  VSS 6f
cwire_blb BLB VSS 6f

.ends sram_column_sch
