* input_setup: least setup and hold of A, D and WE about CLK through the input latches
* ----------------------------------------------------------------------------
* input_setup.sp: input setup and hold times of the control block
* ----------------------------------------------------------------------------

.include $ROOT/spice/ctrl.spice

.option num_threads=1
.csparam vsup = {vdd}

* source lead of the data edge before the CLK edge, one per direction
.param lead_rise = 2n
.param lead_fall = 2n

* time after the CLK edge at which the source takes the change back
.param hold_rise = 0.5n
.param hold_fall = 0.5n

* time after the CLK edge at which D alone changes, WE held high: a 1 taken
* back at the fourth edge and a 0 taken back at the fifth
.param hold_d_rise = 0.5n
.param hold_d_fall = 0.5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vss    vss   0 0
vbench vdd_b 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* CLK rises at 2, 9, 14, 20 and 25 ns. A, D and WE rise before the first
* edge (a write), A and D fall before the second (a write) and WE falls
* before the third (a read). Each change is taken back after its edge, so a
* latch that is still open loses the value. Between the first two edges WE
* is low for a while, and the data latches must then hold DIN although D is
* low. The fourth and fifth edges are writes with WE high throughout and A
* still: D, high since the second edge, falls after the fourth edge, and
* rises again after the fifth, so the data latches close on DEN with no
* help from WE.
vclk  clk_s  0 pwl(0 0  2n 0  2.1n {vdd}  4.5n {vdd}  4.6n 0  9n 0  9.1n {vdd}  11.5n {vdd}  11.6n 0
+                 14n 0  14.1n {vdd}  17.5n {vdd}  17.6n 0  20n 0  20.1n {vdd}  22.5n {vdd}  22.6n 0
+                 25n 0  25.1n {vdd})
vdata data_s 0 pwl(0 0  {2n - lead_rise} 0  {2.1n - lead_rise} {vdd}  {2n + hold_rise} {vdd}
+                 {2.1n + hold_rise} 0  6.5n 0  6.6n {vdd}  {9n - lead_fall} {vdd}  {9.1n - lead_fall} 0
+                 {9n + hold_fall} 0  {9.1n + hold_fall} {vdd})
vd    d_s    0 pwl(0 0  {2n - lead_rise} 0  {2.1n - lead_rise} {vdd}  {2n + hold_rise} {vdd}
+                 {2.1n + hold_rise} 0  6.5n 0  6.6n {vdd}  {9n - lead_fall} {vdd}  {9.1n - lead_fall} 0
+                 {9n + hold_fall} 0  {9.1n + hold_fall} {vdd}  {20n + hold_d_rise} {vdd}
+                 {20.1n + hold_d_rise} 0  {25n + hold_d_fall} 0  {25.1n + hold_d_fall} {vdd})
vwe   we_s   0 pwl(0 0  {2n - lead_rise} 0  {2.1n - lead_rise} {vdd}  {2n + hold_rise} {vdd}
+                 {2.1n + hold_rise} 0  6.5n 0  6.6n {vdd}  {14n - lead_fall} {vdd}  {14.1n - lead_fall} 0
+                 {14n + hold_fall} 0  {14.1n + hold_fall} {vdd})
vce   ce_s   0 {vdd}

xbclk clk_s vss vss vdd_b vdd_b clk sky130_fd_sc_hd__buf_8
xbce  ce_s  vss vss vdd_b vdd_b ce  sky130_fd_sc_hd__buf_2
xba0   data_s vss vss vdd_b vdd_b a0   sky130_fd_sc_hd__buf_2
xba1   data_s vss vss vdd_b vdd_b a1   sky130_fd_sc_hd__buf_2
xba2   data_s vss vss vdd_b vdd_b a2   sky130_fd_sc_hd__buf_2
xba3   data_s vss vss vdd_b vdd_b a3   sky130_fd_sc_hd__buf_2
xbd0   d_s    vss vss vdd_b vdd_b d0   sky130_fd_sc_hd__buf_2
xbd1   d_s    vss vss vdd_b vdd_b d1   sky130_fd_sc_hd__buf_2
xbd2   d_s    vss vss vdd_b vdd_b d2   sky130_fd_sc_hd__buf_2
xbd3   d_s    vss vss vdd_b vdd_b d3   sky130_fd_sc_hd__buf_2
xbd4   d_s    vss vss vdd_b vdd_b d4   sky130_fd_sc_hd__buf_2
xbd5   d_s    vss vss vdd_b vdd_b d5   sky130_fd_sc_hd__buf_2
xbd6   d_s    vss vss vdd_b vdd_b d6   sky130_fd_sc_hd__buf_2
xbd7   d_s    vss vss vdd_b vdd_b d7   sky130_fd_sc_hd__buf_2
xbd8   d_s    vss vss vdd_b vdd_b d8   sky130_fd_sc_hd__buf_2
xbd9   d_s    vss vss vdd_b vdd_b d9   sky130_fd_sc_hd__buf_2
xbd10  d_s    vss vss vdd_b vdd_b d10  sky130_fd_sc_hd__buf_2
xbd11  d_s    vss vss vdd_b vdd_b d11  sky130_fd_sc_hd__buf_2
xbd12  d_s    vss vss vdd_b vdd_b d12  sky130_fd_sc_hd__buf_2
xbd13  d_s    vss vss vdd_b vdd_b d13  sky130_fd_sc_hd__buf_2
xbd14  d_s    vss vss vdd_b vdd_b d14  sky130_fd_sc_hd__buf_2
xbd15  d_s    vss vss vdd_b vdd_b d15  sky130_fd_sc_hd__buf_2
xbwe   we_s   vss vss vdd_b vdd_b we   sky130_fd_sc_hd__buf_2

* the timer and dummy row stay low, so the latches close on CLK alone
vdwl   dwl   0 0
vrowen rowen 0 0

* ----------------------------------------------------------------------------
* Control block
* ----------------------------------------------------------------------------

xctrl clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dwl rowen pcb wlen wen rden biasen wel
+ al0 al1 al2 al3
+ din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15
+ vdd vss ctrl

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* address: inverter and two predecode gates each
xainv0  al0 al0b vdd vss inv
xanand0a al0 vss al0na vdd vss nand2
xanand0b al0 vss al0nb vdd vss nand2
xainv1  al1 al1b vdd vss inv
xanand1a al1 vss al1na vdd vss nand2
xanand1b al1 vss al1nb vdd vss nand2
xainv2  al2 al2b vdd vss inv
xanand2a al2 vss al2na vdd vss nand2
xanand2b al2 vss al2nb vdd vss nand2
xainv3  al3 al3b vdd vss inv
xanand3a al3 vss al3na vdd vss nand2
xanand3b al3 vss al3nb vdd vss nand2

* data: one write driver each, disabled
xdload0  vdd vdd vss din0 vdd vss write_driver
xdload1  vdd vdd vss din1 vdd vss write_driver
xdload2  vdd vdd vss din2 vdd vss write_driver
xdload3  vdd vdd vss din3 vdd vss write_driver
xdload4  vdd vdd vss din4 vdd vss write_driver
xdload5  vdd vdd vss din5 vdd vss write_driver
xdload6  vdd vdd vss din6 vdd vss write_driver
xdload7  vdd vdd vss din7 vdd vss write_driver
xdload8  vdd vdd vss din8 vdd vss write_driver
xdload9  vdd vdd vss din9 vdd vss write_driver
xdload10 vdd vdd vss din10 vdd vss write_driver
xdload11 vdd vdd vss din11 vdd vss write_driver
xdload12 vdd vdd vss din12 vdd vss write_driver
xdload13 vdd vdd vss din13 vdd vss write_driver
xdload14 vdd vdd vss din14 vdd vss write_driver
xdload15 vdd vdd vss din15 vdd vss write_driver

* WEN: two 1.5 um gates in each of 16 write drivers
xwen0  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen1  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen2  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen3  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen4  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen5  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen6  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen7  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen8  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen9  vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen10 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen11 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen12 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen13 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen14 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen15 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen16 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen17 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen18 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen19 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen20 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen21 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen22 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen23 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen24 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen25 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen26 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen27 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen28 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen29 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen30 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xwen31 vss wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1

* PCB: 16 precharge cells and the macro's wire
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
xpre15 vdd vdd pcb vdd precharge
cwire_pcb pcb vss 20f

* WLEN: five predecode gates; WEL, RDEN and BIASEN: timer gates
xwlen0 wlen vdd vdd wlen0n vdd vss nand3
xwlen1 wlen vdd vdd wlen1n vdd vss nand3
xwlen2 wlen vdd vdd wlen2n vdd vss nand3
xwlen3 wlen vdd vdd wlen3n vdd vss nand3
xwlen4 wlen vdd vdd wlen4n vdd vss nand3
xwel   wel vss welload vdd vss nand2
xrden  rden biasen rdload vss vdd vss delay_stage
xbias  biasen vss vbn vdd vss delay_bias

.ic v(xctrl.hold)=0
.tran 10p 27.6n
.save v(rden) v(wen) v(clk) v(a0) v(d0) v(al0) v(al1) v(al2) v(al3) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(wel) v(xctrl.hold)

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------

* Both directions are bisected at once, 10 steps each: first the source
* lead before the edge, from -0.3 ns to 2 ns, with the change taken back
* 0.5 ns after it; then, with a 2 ns lead, the time after the edge at which
* the change is taken back, from -0.2 ns to 0.5 ns. A direction counts as
* taken when every latched output is past 90% of its swing 2.4 ns after its
* edge (3 ns for WE's fall), and the enable that the old WE would give
* (RDEN into the write, WEN into the read) stays below 10% of the supply.
* The falling direction is A and D at the second edge and WE at the third.
* The setup runs stop before the fourth edge.
*
* D's changes at the fourth and fifth edges, WE high, are bisected beside
* the hold over the same range. Each counts as held when every DIN stays
* past 90% of its swing from the edge to 2.4 ns after it, because a data
* latch left metastable can dip and come back while WEN writes it. The
* bisection can still end on an island inside the metastable window, where
* a change a picosecond later is lost again, so the six picoseconds above
* D's result are tried last and its hold is taken above the last loss.
*
* Setup and hold are then timed at the pins, CLK at half the supply against
* A0 or D0 at half the supply.
.control
let hi = 0.9 * vsup
let lo = 0.1 * vsup
let mid = 0.5 * vsup
let trial = vector(4)
let pass = vector(4)
let setup_lo = vector(2)
let setup_hi = vector(2)
let hold_lo = vector(4)
let hold_hi = vector(4)
let setup_lo[0] = -0.3e-9
let setup_lo[1] = -0.3e-9
let setup_hi[0] = 2e-9
let setup_hi[1] = 2e-9
let hold_lo[0] = -0.2e-9
let hold_lo[1] = -0.2e-9
let hold_lo[2] = -0.2e-9
let hold_lo[3] = -0.2e-9
let hold_hi[0] = 0.5e-9
let hold_hi[1] = 0.5e-9
let hold_hi[2] = 0.5e-9
let hold_hi[3] = 0.5e-9
let step = 0
let failed = 0
let lost = vector(2)
let lost_rise = 0
let lost_fall = 0
repeat 30
  let phase = floor(step / 12)
  let within = step - 12 * phase
  let good = vector(4)
  let bad = vector(4)
  let good[2] = 0.5e-9
  let good[3] = 0.5e-9
  let bad[2] = 0.5e-9
  let bad[3] = 0.5e-9
  if phase = 0
    let good[0] = setup_hi[0]
    let good[1] = setup_hi[1]
    let bad[0] = setup_lo[0]
    let bad[1] = setup_lo[1]
  else
    let good[0] = hold_hi[0]
    let good[1] = hold_hi[1]
    let good[2] = hold_hi[2]
    let good[3] = hold_hi[3]
    let bad[0] = hold_lo[0]
    let bad[1] = hold_lo[1]
    let bad[2] = hold_lo[2]
    let bad[3] = hold_lo[3]
  end
  if within = 0
    let trial = good
  end
  if within = 1
    let trial = bad
  end
  if within > 1
    let trial = (good + bad) / 2
  end
  if phase = 2
    let trial[0] = 2e-9
    let trial[1] = 2e-9
    let trial[2] = hold_hi[2] + (within + 1) * 1e-12
    let trial[3] = hold_hi[3] + (within + 1) * 1e-12
  end
  let value_r = trial[0]
  let value_f = trial[1]
  let value_dr = trial[2]
  let value_df = trial[3]
  alterparam hold_d_rise = $&value_dr
  alterparam hold_d_fall = $&value_df
  if phase = 0
    alterparam lead_rise = $&value_r
    alterparam lead_fall = $&value_f
    alterparam hold_rise = 0.5e-9
    alterparam hold_fall = 0.5e-9
  end
  if phase = 1
    alterparam lead_rise = 2e-9
    alterparam lead_fall = 2e-9
    alterparam hold_rise = $&value_r
    alterparam hold_fall = $&value_f
  end
  if phase = 2
    alterparam lead_rise = 2e-9
    alterparam lead_fall = 2e-9
    alterparam hold_rise = 0.5e-9
    alterparam hold_fall = 0.5e-9
  end
  reset
  if phase = 0
    tran 10p 17.2n
  else
    tran 10p 27.6n
  end
  meas tran v_al0 find v(al0) at=4.4n
  meas tran v_al1 find v(al1) at=4.4n
  meas tran v_al2 find v(al2) at=4.4n
  meas tran v_al3 find v(al3) at=4.4n
  meas tran v_din0 find v(din0) at=4.4n
  meas tran v_din1 find v(din1) at=4.4n
  meas tran v_din2 find v(din2) at=4.4n
  meas tran v_din3 find v(din3) at=4.4n
  meas tran v_din4 find v(din4) at=4.4n
  meas tran v_din5 find v(din5) at=4.4n
  meas tran v_din6 find v(din6) at=4.4n
  meas tran v_din7 find v(din7) at=4.4n
  meas tran v_din8 find v(din8) at=4.4n
  meas tran v_din9 find v(din9) at=4.4n
  meas tran v_din10 find v(din10) at=4.4n
  meas tran v_din11 find v(din11) at=4.4n
  meas tran v_din12 find v(din12) at=4.4n
  meas tran v_din13 find v(din13) at=4.4n
  meas tran v_din14 find v(din14) at=4.4n
  meas tran v_din15 find v(din15) at=4.4n
  meas tran v_wel find v(wel) at=4.4n
  meas tran rden_peak max v(rden) from=2n to=4.4n
  let pass[0] = (rden_peak lt lo) and (v_al0 gt hi) and (v_al1 gt hi) and (v_al2 gt hi) and (v_al3 gt hi) and (v_din0 gt hi) and (v_din1 gt hi) and (v_din2 gt hi) and (v_din3 gt hi) and (v_din4 gt hi) and (v_din5 gt hi) and (v_din6 gt hi) and (v_din7 gt hi) and (v_din8 gt hi) and (v_din9 gt hi) and (v_din10 gt hi) and (v_din11 gt hi) and (v_din12 gt hi) and (v_din13 gt hi) and (v_din14 gt hi) and (v_din15 gt hi) and (v_wel gt hi)
  meas tran g_din0 find v(din0) at=6.4n
  meas tran g_din1 find v(din1) at=6.4n
  meas tran g_din2 find v(din2) at=6.4n
  meas tran g_din3 find v(din3) at=6.4n
  meas tran g_din4 find v(din4) at=6.4n
  meas tran g_din5 find v(din5) at=6.4n
  meas tran g_din6 find v(din6) at=6.4n
  meas tran g_din7 find v(din7) at=6.4n
  meas tran g_din8 find v(din8) at=6.4n
  meas tran g_din9 find v(din9) at=6.4n
  meas tran g_din10 find v(din10) at=6.4n
  meas tran g_din11 find v(din11) at=6.4n
  meas tran g_din12 find v(din12) at=6.4n
  meas tran g_din13 find v(din13) at=6.4n
  meas tran g_din14 find v(din14) at=6.4n
  meas tran g_din15 find v(din15) at=6.4n
  let held = 1 and (g_din0 gt hi) and (g_din1 gt hi) and (g_din2 gt hi) and (g_din3 gt hi) and (g_din4 gt hi) and (g_din5 gt hi) and (g_din6 gt hi) and (g_din7 gt hi) and (g_din8 gt hi) and (g_din9 gt hi) and (g_din10 gt hi) and (g_din11 gt hi) and (g_din12 gt hi) and (g_din13 gt hi) and (g_din14 gt hi) and (g_din15 gt hi)
  meas tran v_al0 find v(al0) at=11.4n
  meas tran v_al1 find v(al1) at=11.4n
  meas tran v_al2 find v(al2) at=11.4n
  meas tran v_al3 find v(al3) at=11.4n
  meas tran v_din0 find v(din0) at=11.4n
  meas tran v_din1 find v(din1) at=11.4n
  meas tran v_din2 find v(din2) at=11.4n
  meas tran v_din3 find v(din3) at=11.4n
  meas tran v_din4 find v(din4) at=11.4n
  meas tran v_din5 find v(din5) at=11.4n
  meas tran v_din6 find v(din6) at=11.4n
  meas tran v_din7 find v(din7) at=11.4n
  meas tran v_din8 find v(din8) at=11.4n
  meas tran v_din9 find v(din9) at=11.4n
  meas tran v_din10 find v(din10) at=11.4n
  meas tran v_din11 find v(din11) at=11.4n
  meas tran v_din12 find v(din12) at=11.4n
  meas tran v_din13 find v(din13) at=11.4n
  meas tran v_din14 find v(din14) at=11.4n
  meas tran v_din15 find v(din15) at=11.4n
  meas tran v_wel find v(wel) at=17n
  meas tran wen_peak max v(wen) from=14n to=17n
  let pass[1] = (wen_peak lt lo) and (v_wel lt lo) and (v_al0 lt lo) and (v_al1 lt lo) and (v_al2 lt lo) and (v_al3 lt lo) and (v_din0 lt lo) and (v_din1 lt lo) and (v_din2 lt lo) and (v_din3 lt lo) and (v_din4 lt lo) and (v_din5 lt lo) and (v_din6 lt lo) and (v_din7 lt lo) and (v_din8 lt lo) and (v_din9 lt lo) and (v_din10 lt lo) and (v_din11 lt lo) and (v_din12 lt lo) and (v_din13 lt lo) and (v_din14 lt lo) and (v_din15 lt lo)
  let pass[2] = 1
  let pass[3] = 1
  if phase > 0
    meas tran d_din0 min v(din0) from=20n to=22.4n
    meas tran d_din1 min v(din1) from=20n to=22.4n
    meas tran d_din2 min v(din2) from=20n to=22.4n
    meas tran d_din3 min v(din3) from=20n to=22.4n
    meas tran d_din4 min v(din4) from=20n to=22.4n
    meas tran d_din5 min v(din5) from=20n to=22.4n
    meas tran d_din6 min v(din6) from=20n to=22.4n
    meas tran d_din7 min v(din7) from=20n to=22.4n
    meas tran d_din8 min v(din8) from=20n to=22.4n
    meas tran d_din9 min v(din9) from=20n to=22.4n
    meas tran d_din10 min v(din10) from=20n to=22.4n
    meas tran d_din11 min v(din11) from=20n to=22.4n
    meas tran d_din12 min v(din12) from=20n to=22.4n
    meas tran d_din13 min v(din13) from=20n to=22.4n
    meas tran d_din14 min v(din14) from=20n to=22.4n
    meas tran d_din15 min v(din15) from=20n to=22.4n
    let pass[2] = 1 and (d_din0 gt hi) and (d_din1 gt hi) and (d_din2 gt hi) and (d_din3 gt hi) and (d_din4 gt hi) and (d_din5 gt hi) and (d_din6 gt hi) and (d_din7 gt hi) and (d_din8 gt hi) and (d_din9 gt hi) and (d_din10 gt hi) and (d_din11 gt hi) and (d_din12 gt hi) and (d_din13 gt hi) and (d_din14 gt hi) and (d_din15 gt hi)
    meas tran e_din0 max v(din0) from=25n to=27.4n
    meas tran e_din1 max v(din1) from=25n to=27.4n
    meas tran e_din2 max v(din2) from=25n to=27.4n
    meas tran e_din3 max v(din3) from=25n to=27.4n
    meas tran e_din4 max v(din4) from=25n to=27.4n
    meas tran e_din5 max v(din5) from=25n to=27.4n
    meas tran e_din6 max v(din6) from=25n to=27.4n
    meas tran e_din7 max v(din7) from=25n to=27.4n
    meas tran e_din8 max v(din8) from=25n to=27.4n
    meas tran e_din9 max v(din9) from=25n to=27.4n
    meas tran e_din10 max v(din10) from=25n to=27.4n
    meas tran e_din11 max v(din11) from=25n to=27.4n
    meas tran e_din12 max v(din12) from=25n to=27.4n
    meas tran e_din13 max v(din13) from=25n to=27.4n
    meas tran e_din14 max v(din14) from=25n to=27.4n
    meas tran e_din15 max v(din15) from=25n to=27.4n
    let pass[3] = 1 and (e_din0 lt lo) and (e_din1 lt lo) and (e_din2 lt lo) and (e_din3 lt lo) and (e_din4 lt lo) and (e_din5 lt lo) and (e_din6 lt lo) and (e_din7 lt lo) and (e_din8 lt lo) and (e_din9 lt lo) and (e_din10 lt lo) and (e_din11 lt lo) and (e_din12 lt lo) and (e_din13 lt lo) and (e_din14 lt lo) and (e_din15 lt lo)
  end
  if (phase < 2) and (within = 0)
    if (pass[0] = 0) or (pass[1] = 0) or (pass[2] = 0) or (pass[3] = 0)
      echo "error: inputs not taken at the easy end of the range, phase $&phase"
      let failed = 1
    end
    if held = 0
      echo "error: the data latches followed D while WE was low, phase $&phase"
      let failed = 1
    end
  end
  if (phase < 2) and (within = 1)
    if (pass[0] = 1) or (pass[1] = 1)
      echo "error: inputs taken at the hard end of the range, phase $&phase"
      let failed = 1
    end
    if (phase = 1) and ((pass[2] = 1) or (pass[3] = 1))
      echo "error: D held with WE high at the hard end of the range"
      let failed = 1
    end
  end
  if (phase < 2) and (within > 1)
    if phase = 0
      if pass[0] = 1
        let setup_hi[0] = trial[0]
      else
        let setup_lo[0] = trial[0]
      end
      if pass[1] = 1
        let setup_hi[1] = trial[1]
      else
        let setup_lo[1] = trial[1]
      end
    else
      if pass[0] = 1
        let hold_hi[0] = trial[0]
      else
        let hold_lo[0] = trial[0]
      end
      if pass[1] = 1
        let hold_hi[1] = trial[1]
      else
        let hold_lo[1] = trial[1]
      end
      if pass[2] = 1
        let hold_hi[2] = trial[2]
      else
        let hold_lo[2] = trial[2]
      end
      if pass[3] = 1
        let hold_hi[3] = trial[3]
      else
        let hold_lo[3] = trial[3]
      end
    end
  end
  if phase = 2
    if pass[2] = 0
      let lost[0] = within + 1
    end
    if pass[3] = 0
      let lost[1] = within + 1
    end
  end
  let step = step + 1
end

if (lost[0] = 6) or (lost[1] = 6)
  echo "error: D was still lost 6 ps above its bisected hold"
  let failed = 1
end
if lost[0] > 0
  let hold_hi[2] = hold_hi[2] + (lost[0] + 1) * 1e-12
end
if lost[1] > 0
  let hold_hi[3] = hold_hi[3] + (lost[1] + 1) * 1e-12
end
let lost_rise = lost[0]
let lost_fall = lost[1]
echo "hold_d_scan_lost_rise = $&lost_rise"
echo "hold_d_scan_lost_fall = $&lost_fall"

if failed = 1
  quit 1
end

* last runs at the least passing leads and holds, timed at the pins
let value_r = setup_hi[0]
let value_f = setup_hi[1]
alterparam lead_rise = $&value_r
alterparam lead_fall = $&value_f
alterparam hold_rise = 0.5e-9
alterparam hold_fall = 0.5e-9
alterparam hold_d_rise = 0.5e-9
alterparam hold_d_fall = 0.5e-9
reset
tran 10p 17.2n
let t_clk1 = -1
let t_clk2 = -1
let t_rise = -1
let t_fall = -1
meas tran t_clk1 when v(clk)=mid rise=1
meas tran t_clk2 when v(clk)=mid rise=2
meas tran t_rise when v(a0)=mid rise=1
meas tran t_fall when v(a0)=mid fall=2
if (t_clk1 le 0) or (t_clk2 le 0) or (t_rise le 0) or (t_fall le 0)
  echo "error: an edge at the pins is missing"
  quit 1
end
let setup_rise_ns = (t_clk1 - t_rise) * 1e9
let setup_fall_ns = (t_clk2 - t_fall) * 1e9
echo "setup_rise_ns = $&setup_rise_ns"
echo "setup_fall_ns = $&setup_fall_ns"
let setup_ns = max(setup_rise_ns, setup_fall_ns)
echo "setup_ns = $&setup_ns"

* hold_rise and hold_fall: A, D and WE taken back together (A0 at the pins);
* hold_d_rise and hold_d_fall: D alone, WE high (D0 at the pins), a 1 held
* at the fourth edge and a 0 held at the fifth
let value_r = hold_hi[0]
let value_f = hold_hi[1]
let value_dr = hold_hi[2]
let value_df = hold_hi[3]
alterparam lead_rise = 2e-9
alterparam lead_fall = 2e-9
alterparam hold_rise = $&value_r
alterparam hold_fall = $&value_f
alterparam hold_d_rise = $&value_dr
alterparam hold_d_fall = $&value_df
reset
tran 10p 27.6n
let t_clk1 = -1
let t_clk2 = -1
let t_clk4 = -1
let t_clk5 = -1
let t_back_r = -1
let t_back_f = -1
let t_d_back_r = -1
let t_d_back_f = -1
meas tran t_clk1 when v(clk)=mid rise=1
meas tran t_clk2 when v(clk)=mid rise=2
meas tran t_clk4 when v(clk)=mid rise=4
meas tran t_clk5 when v(clk)=mid rise=5
meas tran t_back_r when v(a0)=mid fall=1
meas tran t_back_f when v(a0)=mid rise=3
meas tran t_d_back_r when v(d0)=mid fall=3
meas tran t_d_back_f when v(d0)=mid rise=4
if (t_clk1 le 0) or (t_clk2 le 0) or (t_back_r le 0) or (t_back_f le 0)
  echo "error: an edge at the pins is missing"
  quit 1
end
if (t_clk4 le 0) or (t_clk5 le 0) or (t_d_back_r le 0) or (t_d_back_f le 0)
  echo "error: an edge of D or CLK at the pins is missing"
  quit 1
end
let hold_rise_ns = (t_back_r - t_clk1) * 1e9
let hold_fall_ns = (t_back_f - t_clk2) * 1e9
let hold_d_rise_ns = (t_d_back_r - t_clk4) * 1e9
let hold_d_fall_ns = (t_d_back_f - t_clk5) * 1e9
echo "hold_rise_ns = $&hold_rise_ns"
echo "hold_fall_ns = $&hold_fall_ns"
echo "hold_d_rise_ns = $&hold_d_rise_ns"
echo "hold_d_fall_ns = $&hold_d_fall_ns"
let hold_aw_ns = max(hold_rise_ns, hold_fall_ns)
echo "hold_aw_ns = $&hold_aw_ns"
let hold_d_ns = max(hold_d_rise_ns, hold_d_fall_ns)
echo "hold_d_ns = $&hold_d_ns"
let hold_ns = max(hold_aw_ns, hold_d_ns)
echo "hold_ns = $&hold_ns"
.endc
.end
