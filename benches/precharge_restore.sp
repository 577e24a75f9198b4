* precharge_restore: bit line restored by the precharge after a full write swing
* ----------------------------------------------------------------------------
* precharge_restore.sp: precharge restore of one column
* ----------------------------------------------------------------------------

.include $ROOT/spice/sram_column_sch.spice

.option num_threads=1
.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Supplies and drivers
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vss   vss   0 0
vbench vdd_b 0 {vdd}

* WEN holds BL low until 1 ns, then PCB falls at 1.2 ns
vwen wen_s 0 pwl(0 {vdd}  1n {vdd}  1.1n 0)
vpcb pcb_s 0 pwl(0 {vdd}  1.2n {vdd}  1.3n 0)

xbwen wen_s vss vss vdd_b vdd_b wen sky130_fd_sc_hd__buf_2
xbpcb pcb_s vss vss vdd_b vdd_b pcb sky130_fd_sc_hd__buf_8

* ----------------------------------------------------------------------------
* PCB load: the other 15 columns' precharge and drawn wire, and the line's
* run outside the array
* ----------------------------------------------------------------------------

xpre0  vdd vdd pcb vdd precharge
xpre1  vdd vdd pcb vdd precharge
xpre2  vdd vdd pcb vdd precharge
xpre3  vdd vdd pcb vdd precharge
xpre4  vdd vdd pcb vdd precharge
xpre5  vdd vdd pcb vdd precharge
xpre6  vdd vdd pcb vdd precharge
xpre7  vdd vdd pcb vdd precharge
xpre8  vdd vdd pcb vdd precharge
xpre9  vdd vdd pcb vdd precharge
xpre10 vdd vdd pcb vdd precharge
xpre11 vdd vdd pcb vdd precharge
xpre12 vdd vdd pcb vdd precharge
xpre13 vdd vdd pcb vdd precharge
xpre14 vdd vdd pcb vdd precharge
cwire_pcb pcb vss {15 * wire_pcb * 1e-15}
cout_pcb  pcb vss 5f

* ----------------------------------------------------------------------------
* Column under test, every word line and SE low, DIN low pulls BL
* ----------------------------------------------------------------------------

x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pcb wen vss vss saq saqb vdd vss sram_column_sch

* cells alternate, as in the checkerboard
.ic v(x1.xcell0.q)={vdd}  v(x1.xcell0.qb)=0
.ic v(x1.xcell1.q)=0      v(x1.xcell1.qb)={vdd}
.ic v(x1.xcell2.q)={vdd}  v(x1.xcell2.qb)=0
.ic v(x1.xcell3.q)=0      v(x1.xcell3.qb)={vdd}
.ic v(x1.xcell4.q)={vdd}  v(x1.xcell4.qb)=0
.ic v(x1.xcell5.q)=0      v(x1.xcell5.qb)={vdd}
.ic v(x1.xcell6.q)={vdd}  v(x1.xcell6.qb)=0
.ic v(x1.xcell7.q)=0      v(x1.xcell7.qb)={vdd}
.ic v(x1.xcell8.q)={vdd}  v(x1.xcell8.qb)=0
.ic v(x1.xcell9.q)=0      v(x1.xcell9.qb)={vdd}
.ic v(x1.xcell10.q)={vdd} v(x1.xcell10.qb)=0
.ic v(x1.xcell11.q)=0     v(x1.xcell11.qb)={vdd}
.ic v(x1.xcell12.q)={vdd} v(x1.xcell12.qb)=0
.ic v(x1.xcell13.q)=0     v(x1.xcell13.qb)={vdd}
.ic v(x1.xcell14.q)={vdd} v(x1.xcell14.qb)=0
.ic v(x1.xcell15.q)=0     v(x1.xcell15.qb)={vdd}
.ic v(bl)=0 v(blb)={vdd}

.tran 5p 5n
.save v(bl) v(blb) v(pcb)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

* The restore time runs from PCB at half the supply to the lower line within
* 1 mV of VDD. A BL that had not reached the 10% rail when precharge began
* would flatter the figure, so no figure is printed then.
.control
run
let mid = 0.5 * vsup
let near = vsup - 1e-3
let t_pcb = -1
let bl_start = -1
let t_bl = -1
let t_blb = -1
meas tran t_pcb when v(pcb)=mid fall=1
meas tran t_bl  when v(bl)=near rise=1
meas tran t_blb when v(blb)=near rise=1
if t_pcb le 0
  echo "error: PCB never fell"
else
  meas tran bl_start find v(bl) at=t_pcb
  if bl_start gt 0.1 * vsup
    echo "error: BL was not at the low rail when precharge began"
  else
    if t_bl le t_pcb
      echo "error: BL did not come within 1 mV of VDD"
    else
      let t_done = t_bl
      if t_blb gt t_bl
        let t_done = t_blb
      end
      let restore_ns = (t_done - t_pcb) * 1e9
      echo "restore_ns = $&restore_ns"
    end
  end
end
.endc
.end
