* write_edge: bit line pulled low by the write driver
* ----------------------------------------------------------------------------
* write_edge.sp: write-driver edge on a precharged column
* ----------------------------------------------------------------------------

.include $ROOT/spice/sram_column_sch.spice

.option num_threads=1
.csparam vsup = {vdd}
.param din = 0

* ----------------------------------------------------------------------------
* Supplies and drivers
* ----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vss    vss   0 0
vbench vdd_b 0 {vdd}

* PCB rises at 1 ns, then WLEN at 1.2 ns
vpcb  pcb_s  0 pwl(0 0  1n 0  1.1n {vdd})
vwlen wlen_s 0 pwl(0 0  1.2n 0  1.3n {vdd})
vdin  din_s  0 {din * vdd}

xbpcb  pcb_s  vss vss vdd_b vdd_b pcb  sky130_fd_sc_hd__buf_8
xbwlen wlen_s vss vss vdd_b vdd_b wlen sky130_fd_sc_hd__buf_2
xbdin  din_s  vss vss vdd_b vdd_b din  sky130_fd_sc_hd__buf_2

* WEN gate as in the control block, write latched
xwen    wlen vdd vss vss vdd vdd weni sky130_fd_sc_hd__and2_4
xwenbuf weni vss vss vdd vdd wen      sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------------
* WEN load: the other 15 columns' write drivers and drawn wire, and the
* line's run outside the array
* ----------------------------------------------------------------------------

xwd0  vdd vdd wen din vdd vss write_driver
xwd1  vdd vdd wen din vdd vss write_driver
xwd2  vdd vdd wen din vdd vss write_driver
xwd3  vdd vdd wen din vdd vss write_driver
xwd4  vdd vdd wen din vdd vss write_driver
xwd5  vdd vdd wen din vdd vss write_driver
xwd6  vdd vdd wen din vdd vss write_driver
xwd7  vdd vdd wen din vdd vss write_driver
xwd8  vdd vdd wen din vdd vss write_driver
xwd9  vdd vdd wen din vdd vss write_driver
xwd10 vdd vdd wen din vdd vss write_driver
xwd11 vdd vdd wen din vdd vss write_driver
xwd12 vdd vdd wen din vdd vss write_driver
xwd13 vdd vdd wen din vdd vss write_driver
xwd14 vdd vdd wen din vdd vss write_driver
cwire_wen wen vss {15 * wire_wen * 1e-15}
cout_wen  wen vss 5f

* ----------------------------------------------------------------------------
* Column under test, every word line low as when WEN rises
* ----------------------------------------------------------------------------

x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pcb wen din vss saq saqb vdd vss sram_column_sch

.ic v(x1.xcell0.q)={vdd} v(x1.xcell0.qb)=0
.ic v(x1.xcell1.q)=0 v(x1.xcell1.qb)={vdd}
.ic v(x1.xcell2.q)={vdd} v(x1.xcell2.qb)=0
.ic v(x1.xcell3.q)=0 v(x1.xcell3.qb)={vdd}
.ic v(x1.xcell4.q)={vdd} v(x1.xcell4.qb)=0
.ic v(x1.xcell5.q)=0 v(x1.xcell5.qb)={vdd}
.ic v(x1.xcell6.q)={vdd} v(x1.xcell6.qb)=0
.ic v(x1.xcell7.q)=0 v(x1.xcell7.qb)={vdd}
.ic v(x1.xcell8.q)={vdd} v(x1.xcell8.qb)=0
.ic v(x1.xcell9.q)=0 v(x1.xcell9.qb)={vdd}
.ic v(x1.xcell10.q)={vdd} v(x1.xcell10.qb)=0
.ic v(x1.xcell11.q)=0 v(x1.xcell11.qb)={vdd}
.ic v(x1.xcell12.q)={vdd} v(x1.xcell12.qb)=0
.ic v(x1.xcell13.q)=0 v(x1.xcell13.qb)={vdd}
.ic v(x1.xcell14.q)={vdd} v(x1.xcell14.qb)=0
.ic v(x1.xcell15.q)=0 v(x1.xcell15.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd}

.tran 5p 2.5n
.save v(bl) v(blb) v(wen)

* ----------------------------------------------------------------------------
* Measures, DIN low then high
* ----------------------------------------------------------------------------

* DIN low pulls BL and DIN high pulls BLB. The edge runs from WEN at half
* the supply to the pulled line at 10% of it, and the slower side is printed.
.control
let mid = 0.5 * vsup
let low = 0.1 * vsup
let edge = vector(2)
let side = 0
while side < 2
  alterparam din = $&side
  reset
  run
  let t_wen = -1
  let t_low = -1
  meas tran t_wen when v(wen)=mid rise=1
  if side = 0
    meas tran t_low when v(bl)=low fall=1
  else
    meas tran t_low when v(blb)=low fall=1
  end
  if t_wen le 0
    echo "error: WEN never rose"
    quit 1
  end
  if t_low le t_wen
    echo "error: the pulled line never reached 10% of the supply"
    quit 1
  end
  let edge[side] = (t_low - t_wen) * 1e9
  let side = side + 1
end
let bl_edge_ns = edge[0]
let blb_edge_ns = edge[1]
echo "bl_edge_ns = $&bl_edge_ns"
echo "blb_edge_ns = $&blb_edge_ns"
let write_edge_ns = vecmax(edge)
echo "write_edge_ns = $&write_edge_ns"
.endc
.end
