* cell_write: write 0 over 1 in the far cell of a schematic column
* ----------------------------------------------------------------------------
* cell_write.sp: write time of the far cell
* ----------------------------------------------------------------------------

.include $ROOT/spice/sram_column.spice
.include $ROOT/spice/sram_column_sch.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vss  vss 0 0

* PCB rises at 1 ns, then WEN and the row select at 1.2 ns
vpcb pcb_in 0 pwl(0 0  1n 0  1.1n {vdd})
vwen wen_in 0 pwl(0 0  1.2n 0  1.3n {vdd})
van  an_in  0 pwl(0 {vdd}  1.2n {vdd}  1.3n 0)

xbpcb pcb_in vss vss vdd vdd pcb sky130_fd_sc_hd__buf_2
xbwen wen_in vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xban  an_in  vss vss vdd vdd an  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Word line 15 and its load
* ----------------------------------------------------------------------------

xwl an wl15 vdd vss wl_driver

* the other 15 columns' cells on the same word line, bit lines precharged
xload0  vdd vdd wl15 vdd vss bitcell
xload1  vdd vdd wl15 vdd vss bitcell
xload2  vdd vdd wl15 vdd vss bitcell
xload3  vdd vdd wl15 vdd vss bitcell
xload4  vdd vdd wl15 vdd vss bitcell
xload5  vdd vdd wl15 vdd vss bitcell
xload6  vdd vdd wl15 vdd vss bitcell
xload7  vdd vdd wl15 vdd vss bitcell
xload8  vdd vdd wl15 vdd vss bitcell
xload9  vdd vdd wl15 vdd vss bitcell
xload10 vdd vdd wl15 vdd vss bitcell
xload11 vdd vdd wl15 vdd vss bitcell
xload12 vdd vdd wl15 vdd vss bitcell
xload13 vdd vdd wl15 vdd vss bitcell
xload14 vdd vdd wl15 vdd vss bitcell

* estimated wire capacitance of the word line
cwire_wl wl15 vss 8f

* ----------------------------------------------------------------------------
* Column under test, DIN low writes 0
* ----------------------------------------------------------------------------

x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15
+ pcb wen vss vss saq saqb vdd vss sram_column_sch

* every cell starts from a known state
.ic v(x1.xcell15.q)={vdd} v(x1.xcell15.qb)=0
.ic v(x1.xcell0.q)=0 v(x1.xcell0.qb)={vdd}
.ic v(x1.xcell1.q)=0 v(x1.xcell1.qb)={vdd}
.ic v(x1.xcell2.q)=0 v(x1.xcell2.qb)={vdd}
.ic v(x1.xcell3.q)=0 v(x1.xcell3.qb)={vdd}
.ic v(x1.xcell4.q)=0 v(x1.xcell4.qb)={vdd}
.ic v(x1.xcell5.q)=0 v(x1.xcell5.qb)={vdd}
.ic v(x1.xcell6.q)=0 v(x1.xcell6.qb)={vdd}
.ic v(x1.xcell7.q)=0 v(x1.xcell7.qb)={vdd}
.ic v(x1.xcell8.q)=0 v(x1.xcell8.qb)={vdd}
.ic v(x1.xcell9.q)=0 v(x1.xcell9.qb)={vdd}
.ic v(x1.xcell10.q)=0 v(x1.xcell10.qb)={vdd}
.ic v(x1.xcell11.q)=0 v(x1.xcell11.qb)={vdd}
.ic v(x1.xcell12.q)=0 v(x1.xcell12.qb)={vdd}
.ic v(x1.xcell13.q)=0 v(x1.xcell13.qb)={vdd}
.ic v(x1.xcell14.q)=0 v(x1.xcell14.qb)={vdd}
.ic v(xload0.q)=0 v(xload0.qb)={vdd}
.ic v(xload1.q)=0 v(xload1.qb)={vdd}
.ic v(xload2.q)=0 v(xload2.qb)={vdd}
.ic v(xload3.q)=0 v(xload3.qb)={vdd}
.ic v(xload4.q)=0 v(xload4.qb)={vdd}
.ic v(xload5.q)=0 v(xload5.qb)={vdd}
.ic v(xload6.q)=0 v(xload6.qb)={vdd}
.ic v(xload7.q)=0 v(xload7.qb)={vdd}
.ic v(xload8.q)=0 v(xload8.qb)={vdd}
.ic v(xload9.q)=0 v(xload9.qb)={vdd}
.ic v(xload10.q)=0 v(xload10.qb)={vdd}
.ic v(xload11.q)=0 v(xload11.qb)={vdd}
.ic v(xload12.q)=0 v(xload12.qb)={vdd}
.ic v(xload13.q)=0 v(xload13.qb)={vdd}
.ic v(xload14.q)=0 v(xload14.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd}

.csparam vsup = {vdd}

.tran 2p 3n
.save v(wl15) v(x1.xcell15.q) v(x1.xcell15.qb)

.control
run
let vq  = v(x1.xcell15.q)
let vqb = v(x1.xcell15.qb)
let lo  = 0.1 * vsup
let hi  = 0.9 * vsup
let mid = 0.5 * vsup
meas tran t_wl when v(wl15)=mid rise=1
meas tran t_q  when vq=lo fall=1
meas tran t_qb when vqb=hi rise=1

* the later of the two nodes completes the write
let t_done = t_q
if t_qb gt t_q
  let t_done = t_qb
end
let write_ns = (t_done - t_wl) * 1e9
echo "write_ns = $&write_ns"
.endc
.end
