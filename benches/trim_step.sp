trim_step: bit-line split at sense enable for each trim code
* ----------------------------------------------------------------------------
* trim_step.sp: bit-line split per trim code
* ----------------------------------------------------------------------------

.include $ROOT/spice/sram_column_sch.spice
.include $ROOT/spice/sram_column.spice
.include $ROOT/spice/se_timer.spice

.param code0 = 0
.param code1 = 0
.param code2 = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The timer has its own source so that its charge can be read alone.
vdd    VDD   0 {vdd}
vddt   VDDT  0 {vdd}
vdrv   VDRV  0 {vdd}
vss    VSS   0 0

* ----------------------------------------------------------------------------
* Stimulus through kit buffers
* ----------------------------------------------------------------------------

vpcb   pcb_in  0 pwl(0 0  0.6n 0  0.7n {vdd})
ven    en_in   0 pwl(0 0  1.2n 0  1.3n {vdd})
vrow   row_in  0 pwl(0 0  1.3n 0  1.4n {vdd})
vtrim0 trim0_in 0 {code0*vdd}
vtrim1 trim1_in 0 {code1*vdd}
vtrim2 trim2_in 0 {code2*vdd}

xbpcb   pcb_in   VSS VSS VDRV VDRV PCB   sky130_fd_sc_hd__buf_2
xben    en_in    VSS VSS VDRV VDRV EN    sky130_fd_sc_hd__buf_2
xbrow   row_in   VSS VSS VDRV VDRV ROW   sky130_fd_sc_hd__buf_2
xbtrim0 trim0_in VSS VSS VDRV VDRV TRIM0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1_in VSS VSS VDRV VDRV TRIM1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2_in VSS VSS VDRV VDRV TRIM2 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Word line and dummy word line
* ----------------------------------------------------------------------------

xanrow  ROW ANROW VDD VSS inv
xandwl  ROW ANDWL VDD VSS inv
xwl     ANROW VSS WL0 VDD VSS wl_driver
xdwl    ANDWL VSS DWL VDD VSS wl_driver

* Cells of the other fifteen columns on word line 0
xrow1  VDD VDD WL0 VDD VSS bitcell
xrow2  VDD VDD WL0 VDD VSS bitcell
xrow3  VDD VDD WL0 VDD VSS bitcell
xrow4  VDD VDD WL0 VDD VSS bitcell
xrow5  VDD VDD WL0 VDD VSS bitcell
xrow6  VDD VDD WL0 VDD VSS bitcell
xrow7  VDD VDD WL0 VDD VSS bitcell
xrow8  VDD VDD WL0 VDD VSS bitcell
xrow9  VDD VDD WL0 VDD VSS bitcell
xrow10 VDD VDD WL0 VDD VSS bitcell
xrow11 VDD VDD WL0 VDD VSS bitcell
xrow12 VDD VDD WL0 VDD VSS bitcell
xrow13 VDD VDD WL0 VDD VSS bitcell
xrow14 VDD VDD WL0 VDD VSS bitcell
xrow15 VDD VDD WL0 VDD VSS bitcell
cwire_wl0 WL0 VSS 8f

* Dummy row
xdummy0  VDD VDD DWL VDD VSS bitcell
xdummy1  VDD VDD DWL VDD VSS bitcell
xdummy2  VDD VDD DWL VDD VSS bitcell
xdummy3  VDD VDD DWL VDD VSS bitcell
xdummy4  VDD VDD DWL VDD VSS bitcell
xdummy5  VDD VDD DWL VDD VSS bitcell
xdummy6  VDD VDD DWL VDD VSS bitcell
xdummy7  VDD VDD DWL VDD VSS bitcell
xdummy8  VDD VDD DWL VDD VSS bitcell
xdummy9  VDD VDD DWL VDD VSS bitcell
xdummy10 VDD VDD DWL VDD VSS bitcell
xdummy11 VDD VDD DWL VDD VSS bitcell
xdummy12 VDD VDD DWL VDD VSS bitcell
xdummy13 VDD VDD DWL VDD VSS bitcell
xdummy14 VDD VDD DWL VDD VSS bitcell
xdummy15 VDD VDD DWL VDD VSS bitcell
cwire_dwl DWL VSS 8f

* ----------------------------------------------------------------------------
* Column under test, rows 1 to 15 idle
* ----------------------------------------------------------------------------

xcol BL BLB WL0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ PCB VSS VSS SE SAQ0 SAQB0 VDD VSS sram_column_sch

* ----------------------------------------------------------------------------
* Timer and sense-enable load
* ----------------------------------------------------------------------------

xtimer DWL EN TRIM0 TRIM1 TRIM2 SE VDDT VSS se_timer

* Sense amplifiers of the other fifteen columns, and the kill buffer input
xsa1  VDD VDD SE SAQ1 SAQB1 VDD VSS sense_amp
xsa2  VDD VDD SE SAQ2 SAQB2 VDD VSS sense_amp
xsa3  VDD VDD SE SAQ3 SAQB3 VDD VSS sense_amp
xsa4  VDD VDD SE SAQ4 SAQB4 VDD VSS sense_amp
xsa5  VDD VDD SE SAQ5 SAQB5 VDD VSS sense_amp
xsa6  VDD VDD SE SAQ6 SAQB6 VDD VSS sense_amp
xsa7  VDD VDD SE SAQ7 SAQB7 VDD VSS sense_amp
xsa8  VDD VDD SE SAQ8 SAQB8 VDD VSS sense_amp
xsa9  VDD VDD SE SAQ9 SAQB9 VDD VSS sense_amp
xsa10 VDD VDD SE SAQ10 SAQB10 VDD VSS sense_amp
xsa11 VDD VDD SE SAQ11 SAQB11 VDD VSS sense_amp
xsa12 VDD VDD SE SAQ12 SAQB12 VDD VSS sense_amp
xsa13 VDD VDD SE SAQ13 SAQB13 VDD VSS sense_amp
xsa14 VDD VDD SE SAQ14 SAQB14 VDD VSS sense_amp
xsa15 VDD VDD SE SAQ15 SAQB15 VDD VSS sense_amp
xkill SE KILLN VDD VSS inv
cwire_se SE VSS 20f

* ----------------------------------------------------------------------------
* Stored data
* ----------------------------------------------------------------------------

* Row 0 reads 0 onto BL, and every other cell on the column holds 1 so that
* its access leakage works against the read.
.ic v(xcol.xcolumn.xcell0.Q)=0
.ic v(xcol.xcolumn.xcell1.QB)=0
.ic v(xcol.xcolumn.xcell2.QB)=0
.ic v(xcol.xcolumn.xcell3.QB)=0
.ic v(xcol.xcolumn.xcell4.QB)=0
.ic v(xcol.xcolumn.xcell5.QB)=0
.ic v(xcol.xcolumn.xcell6.QB)=0
.ic v(xcol.xcolumn.xcell7.QB)=0
.ic v(xcol.xcolumn.xcell8.QB)=0
.ic v(xcol.xcolumn.xcell9.QB)=0
.ic v(xcol.xcolumn.xcell10.QB)=0
.ic v(xcol.xcolumn.xcell11.QB)=0
.ic v(xcol.xcolumn.xcell12.QB)=0
.ic v(xcol.xcolumn.xcell13.QB)=0
.ic v(xcol.xcolumn.xcell14.QB)=0
.ic v(xcol.xcolumn.xcell15.QB)=0
.ic v(xrow1.QB)=0
.ic v(xrow2.QB)=0
.ic v(xrow3.QB)=0
.ic v(xrow4.QB)=0
.ic v(xrow5.QB)=0
.ic v(xrow6.QB)=0
.ic v(xrow7.QB)=0
.ic v(xrow8.QB)=0
.ic v(xrow9.QB)=0
.ic v(xrow10.QB)=0
.ic v(xrow11.QB)=0
.ic v(xrow12.QB)=0
.ic v(xrow13.QB)=0
.ic v(xrow14.QB)=0
.ic v(xrow15.QB)=0
.ic v(xdummy0.QB)=0
.ic v(xdummy1.QB)=0
.ic v(xdummy2.QB)=0
.ic v(xdummy3.QB)=0
.ic v(xdummy4.QB)=0
.ic v(xdummy5.QB)=0
.ic v(xdummy6.QB)=0
.ic v(xdummy7.QB)=0
.ic v(xdummy8.QB)=0
.ic v(xdummy9.QB)=0
.ic v(xdummy10.QB)=0
.ic v(xdummy11.QB)=0
.ic v(xdummy12.QB)=0
.ic v(xdummy13.QB)=0
.ic v(xdummy14.QB)=0
.ic v(xdummy15.QB)=0

.control
save v(BL) v(BLB) v(SE) v(DWL) v(EN) v(VDD) v(xtimer.VBN) v(xtimer.RAMP) i(vddt)

set mv = "_mv"
set ps = "_ps"
let code = 0
let worst = 1e9
let splits = vector(8)
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor((code - 4*bit2)/2)
  let bit0 = code - 4*bit2 - 2*bit1
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  reset
  tran 2p 3.2n

  * sense enable and start at half the supply
  let half = v(VDD)[0]/2
  let t_se = -1
  let t_start = -1
  let t_en = -1
  meas tran t_se when v(SE)=$&half rise=1
  meas tran t_start when v(DWL)=$&half rise=1
  meas tran t_en when v(EN)=$&half rise=1
  if t_se < 0
    echo "error: SE never rose at code $&code"
    quit 1
  end
  if t_start < 0
    echo "error: DWL never rose at code $&code"
    quit 1
  end
  let v_bl = -9
  let v_blb = -9
  meas tran v_bl find v(BL) at=$&t_se
  meas tran v_blb find v(BLB) at=$&t_se
  if v_bl < -1
    echo "error: no bit-line sample at code $&code"
    quit 1
  end
  let split_mv = abs(v_bl - v_blb)*1000
  let delay_ps = (t_se - t_start)*1e12
  let splits[code] = split_mv
  echo "split$&code$mv = $&split_mv"
  echo "delay$&code$ps = $&delay_ps"
  if code > 0
    let step = split_mv - splits[code-1]
    if step < worst
      let worst = step
    end
  end
  if code = 0
    let lead_ns = (t_start - t_en)*1e9
    echo "en_lead_ns = $&lead_ns"
  end

  * bias current, settling and timer charge at the longest code
  if code = 7
    let t_ramp = -1
    meas tran t_ramp when v(xtimer.RAMP)=$&half fall=1
    if t_ramp < 0
      echo "error: RAMP never fell"
      quit 1
    end
    let t_quiet = t_start - 100p
    let vbn_start = -1
    let vbn_ramp = -1
    let i_bias = 1
    let q_timer = 1
    meas tran vbn_start find v(xtimer.VBN) at=$&t_start
    meas tran vbn_ramp find v(xtimer.VBN) at=$&t_ramp
    meas tran i_bias avg i(vddt) from=$&t_quiet to=$&t_start
    meas tran q_timer integ i(vddt) from=0.9n to=3.2n
    if vbn_ramp <= 0
      echo "error: no bias sample"
      quit 1
    end
    let settle_pct = (vbn_ramp - vbn_start)/vbn_ramp*100
    let bias_ua = -i_bias*1e6
    let timer_fj = -q_timer*v(VDD)[0]*1e15
    echo "bias_settle_pct = $&settle_pct"
    echo "bias_ua = $&bias_ua"
    echo "timer_rise_fj = $&timer_fj"
  end
  let code = code + 1
end
echo "step_mv = $&worst"
.endc

.end
