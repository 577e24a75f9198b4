* timer_delay: SE delay at every code and the row-enable delay of se_timer
* ----------------------------------------------------------------------------
* timer_delay.sp: sense-enable timer alone on its macro loads
* ----------------------------------------------------------------------------

.include $ROOT/spice/se_timer.spice

.option num_threads=1
.csparam vsup = {vdd}
.param code = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vss    vss   0 0
vbench vdd_b 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, in the macro's order at tt
* ----------------------------------------------------------------------------

* BIASEN leads the dummy word line (START) by 0.6 ns, as from CLK through
* the control gates, so the bias has settled as in the macro. A read: WEL low.
vbiasen biasen_s 0 pwl(0 0  1n 0     1.1n {vdd})
ven     en_s     0 pwl(0 0  1.3n 0   1.4n {vdd})
vcopy   copy_s   0 pwl(0 0  1.45n 0  1.55n {vdd})
vstart  start_s  0 pwl(0 0  1.6n 0   1.7n {vdd})
vwel    wel      0 0

xbbiasen biasen_s vss vss vdd_b vdd_b biasen sky130_fd_sc_hd__buf_2
xben     en_s     vss vss vdd_b vdd_b en     sky130_fd_sc_hd__buf_2
xbcopy   copy_s   vss vss vdd_b vdd_b copyin sky130_fd_sc_hd__buf_2
xbstart  start_s  vss vss vdd_b vdd_b start  sky130_fd_sc_hd__buf_2

* static trim pins
vtrim0 trim0 0 {vdd * (code == 1 || code == 3 || code == 5 || code == 7)}
vtrim1 trim1 0 {vdd * (code == 2 || code == 3 || code == 6 || code == 7)}
vtrim2 trim2 0 {vdd * (code >= 4)}

* ----------------------------------------------------------------------------
* Timer
* ----------------------------------------------------------------------------

xtimer start en copyin biasen wel trim0 trim1 trim2 se cut rowen vdd vss se_timer

* ----------------------------------------------------------------------------
* Loads as in the macro
* ----------------------------------------------------------------------------

* SE: each sense amplifier's tail, isolation pair and four reset devices
xsetail0  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso0   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset0  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail1  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso1   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset1  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail2  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso2   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset2  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail3  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso3   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset3  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail4  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso4   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset4  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail5  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso5   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset5  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail6  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso6   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset6  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail7  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso7   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset7  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail8  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso8   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset8  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail9  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso9   vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset9  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail10 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso10  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset10 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail11 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso11  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset11 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail12 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso12  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset12 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail13 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso13  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset13 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail14 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso14  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset14 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
xsetail15 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xseiso15  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
xsereset15 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4
cwire_se se vss 20f

* CUT: the four predecode gates
xcut0 vss cut cut0 vdd vss nor2
xcut1 vss cut cut1 vdd vss nor2
xcut2 vss cut cut2 vdd vss nor2
xcut3 vss cut cut3 vdd vss nor2

* ROWEN: sixteen row gates, one of them selected, and the hold gate
xrow0  vss vss rowen row0n vdd vss nand3
xrow1  vss vss rowen row1n vdd vss nand3
xrow2  vss vss rowen row2n vdd vss nand3
xrow3  vss vss rowen row3n vdd vss nand3
xrow4  vss vss rowen row4n vdd vss nand3
xrow5  vss vss rowen row5n vdd vss nand3
xrow6  vss vss rowen row6n vdd vss nand3
xrow7  vss vss rowen row7n vdd vss nand3
xrow8  vss vss rowen row8n vdd vss nand3
xrow9  vss vss rowen row9n vdd vss nand3
xrow10 vss vss rowen row10n vdd vss nand3
xrow11 vss vss rowen row11n vdd vss nand3
xrow12 vss vss rowen row12n vdd vss nand3
xrow13 vss vss rowen row13n vdd vss nand3
xrow14 vss vss rowen row14n vdd vss nand3
xrow15 vdd vdd rowen row15n vdd vss nand3
xhold vss vss rowen vss vss vdd vdd hold sky130_fd_sc_hd__or3_4

.tran 5p 3.5n
.save v(start) v(copyin) v(se) v(rowen)

* ----------------------------------------------------------------------------
* Measures, every code
* ----------------------------------------------------------------------------

.control
let mid = 0.5 * vsup
let delay = vector(8)
let rowen_delay = 0
let code = 0
while code < 8
  alterparam code = $&code
  reset
  run
  let t_start = -1
  let t_se = -1
  meas tran t_start when v(start)=mid rise=1
  meas tran t_se    when v(se)=mid rise=1
  if (t_start le 0) or (t_se le t_start)
    echo "error: SE did not rise after START"
    quit 1
  end
  let delay[code] = (t_se - t_start) * 1e9
  if code = 0
    let t_copy = -1
    let t_rowen = -1
    meas tran t_copy  when v(copyin)=mid rise=1
    meas tran t_rowen when v(rowen)=mid rise=1
    if (t_copy le 0) or (t_rowen le t_copy)
      echo "error: ROWEN did not rise after COPYIN"
      quit 1
    end
    let rowen_delay = (t_rowen - t_copy) * 1e9
  end
  let code = code + 1
end

let least_step = delay[1] - delay[0]
let code = 2
while code < 8
  let step = delay[code] - delay[code - 1]
  if step < least_step
    let least_step = step
  end
  let code = code + 1
end

let se_code0_ns = delay[0]
let se_code7_ns = delay[7]
let trim_range_ns = se_code7_ns - se_code0_ns
let least_step_ns = least_step
let rowen_ns = rowen_delay
echo "se_code0_ns = $&se_code0_ns"
echo "se_code7_ns = $&se_code7_ns"
echo "trim_range_ns = $&trim_range_ns"
echo "least_step_ns = $&least_step_ns"
echo "rowen_ns = $&rowen_ns"
.endc
.end
