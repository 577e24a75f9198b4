* column_balance: bit-line pair offset left by the precharge's release on the drawn column
* ----------------------------------------------------------------------------
* column_balance.sp: BLB - BL after PCB rises, every word line low
* ----------------------------------------------------------------------------

.include $ROOT/spice/sram_column.spice

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and PCB
* ----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vss    vss   0 0
vbench vdd_b 0 {vdd}

* precharge on until 3 ns, past the start-up, then released with a kit buffer's edge
vpcb pcb_s 0 pwl(0 0  3n 0  3.1n {vdd})
xbpcb pcb_s vss vss vdd_b vdd_b pcb sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------------
* Column: bit lines held only by the precharge, no row, no write, no SE
* ----------------------------------------------------------------------------

x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pcb vss vss vss saq saqb vdd vss sram_column

csaq  saq  vss 3f
csaqb saqb vss 3f

* Every cell holds 1, so leakage pulls both lines alike; flat extracted names
.ic v(x1.xcell0_q)={vdd} v(x1.xcell0_qb)=0
.ic v(x1.xcell1_q)={vdd} v(x1.xcell1_qb)=0
.ic v(x1.xcell2_q)={vdd} v(x1.xcell2_qb)=0
.ic v(x1.xcell3_q)={vdd} v(x1.xcell3_qb)=0
.ic v(x1.xcell4_q)={vdd} v(x1.xcell4_qb)=0
.ic v(x1.xcell5_q)={vdd} v(x1.xcell5_qb)=0
.ic v(x1.xcell6_q)={vdd} v(x1.xcell6_qb)=0
.ic v(x1.xcell7_q)={vdd} v(x1.xcell7_qb)=0
.ic v(x1.xcell8_q)={vdd} v(x1.xcell8_qb)=0
.ic v(x1.xcell9_q)={vdd} v(x1.xcell9_qb)=0
.ic v(x1.xcell10_q)={vdd} v(x1.xcell10_qb)=0
.ic v(x1.xcell11_q)={vdd} v(x1.xcell11_qb)=0
.ic v(x1.xcell12_q)={vdd} v(x1.xcell12_qb)=0
.ic v(x1.xcell13_q)={vdd} v(x1.xcell13_qb)=0
.ic v(x1.xcell14_q)={vdd} v(x1.xcell14_qb)=0
.ic v(x1.xcell15_q)={vdd} v(x1.xcell15_qb)=0

* ----------------------------------------------------------------------------
* Offset 0.4 ns after the release, about where a read's row opens
* ----------------------------------------------------------------------------

.control
save v(bl) v(blb) v(pcb)
tran 2p 3.6n 0 10p uic
let half = @vdd[dc]/2
meas tran t_pcb when v(pcb)=$&half rise=1
let pair = v(blb) - v(bl)
meas tran before find pair at=2.95n
meas tran after find pair at=3.5n
if t_pcb > 3.3n or t_pcb < 3n
  echo "error: PCB did not rise"
  quit 1
end
let signed = after*1000
let moved = (after - before)*1000
let balance = abs(signed)
echo "pcb_balance_signed_mv = $&signed"
echo "pcb_balance_moved_mv = $&moved"
echo "pcb_balance_mv = $&balance"
.endc
.end
