* ----------------------------------------------------------------------------
* blocks.spice: made-up blocks for the energy split tests
* ----------------------------------------------------------------------------

.subckt se_timer START SE CUT VDD VSS
xbias   START STOP VBN VDD VSS       delay_bias
xstop1  SE STOP VDD VSS              inv
xstage  START EN RAMP VBN VDD VSS    delay_stage
xcap1   RAMP THERM1B VSS             trim_cap
xinv0   TRIM0 TRIM0B VDD VSS         inv
xcopy   START EN RAMPC VBN VDD VSS   delay_stage
xcload1 RAMPC VDD VSS                trim_cap
xdriver RAMP SE VDD VSS              se_driver
xcutdrv RAMP CUT VDD VSS             se_driver
xnew    RAMP NEW VDD VSS             se_driver
mhold   RAMP EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ ad='int((nf+1)/2) * W/nf * 0.29' nf=1
.ends se_timer

.subckt ctrl CLK A0 D0 PCB AL0 DIN0 VDD VSS
xhold   CLK VSS VSS VDD VDD HOLD       sky130_fd_sc_hd__buf_1
xpcb    HOLD VSS VSS VDD VDD PCB       sky130_fd_sc_hd__buf_8
xla0    A0 HOLD VSS VSS VDD VDD AL0    sky130_fd_sc_hd__dlxtn_1
xld0    D0 HOLD VSS VSS VDD VDD DIN0   sky130_fd_sc_hd__dlxtn_1
xwlen   CLK PCB VSS VSS VDD VDD WLEN   sky130_fd_sc_hd__and2_4
.ends ctrl

.subckt row_decoder AL0 WLEN WL0 DWL VDD VSS
xainv0  AL0 AL0B VDD VSS            inv
xnPB0   AL0B WLEN PB0N VDD VSS      nand2
xsel0   PB0N WLEN SEL0N VDD VSS     nand2
xdrv0   SEL0N WL0 VDD VSS           wl_driver
xdrvd   WLEN DWL VDD VSS            wl_driver
xdummy0 VDD VSS DWL VDD VSS         bitcell
.ends row_decoder

.subckt sram_column_sch PCB SE SAQ VDD VSS
xcell0  BL BLB WL0 VDD VSS             bitcell
xcell1  BL BLB WL1 VDD VSS             bitcell
xpre    BL BLB PCB VDD                 precharge
xwrite  BL BLB WEN DIN VDD VSS         write_driver
xsense  BL BLB SE SAQ SAQB VDD VSS     sense_amp
xkeeper BL BLB VDD                     keeper
cwire_bl BL VSS 6f
.ends sram_column_sch

.subckt sram_column PCB SE SAQ VDD VSS
xcell0  BL BLB WL0 VDD VSS             bitcell
.ends sram_column
