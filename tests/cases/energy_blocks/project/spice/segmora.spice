* ----------------------------------------------------------------------------
* segmora.spice: made-up macro with one block of each kind
* ----------------------------------------------------------------------------

.subckt segmora CLK Q0
+ VDD VSS

xctrl  CLK A0 D0 PCB AL0 DIN0 VDD VSS  ctrl
xdec   AL0 PCB WL0 DWL VDD VSS         row_decoder
xtimer PCB SE CUT VDD VSS              se_timer
xcol0  PCB SE SAQ0 VDD VSS             sram_column_sch
xcol1  PCB SE SAQ1 VDD VSS             sram_column
xdout0 SAQ0 Q0 VDD VSS                 dout_latch

* a block and a device that no table row names
xspare PCB SPARE VDD VSS              spare_gate
cdecap VDD VSS 1p

cse SE VSS 20f  $ wire load, on no supply

.ends segmora
