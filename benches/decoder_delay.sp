* decoder_delay: word-line rise and fall delays of row_decoder
* ----------------------------------------------------------------------------
* decoder_delay.sp: row decoder alone on its macro loads
* ----------------------------------------------------------------------------

.include $ROOT/spice/row_decoder.spice

.option num_threads=1
.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vss    vss   0 0
vbench vdd_b 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus: a read of row 5 ended by CUT, then a write ended by WLEN
* ----------------------------------------------------------------------------

* WLEN comes through the control block's and3_4, ROWEN and CUT through
* se_driver copies as in the timer. se_driver inverts, so its input falls.
vwlen  wlen_s  0 pwl(0 0  1n 0  1.1n {vdd}  4n {vdd}  4.1n 0  6n 0  6.1n {vdd}  8n {vdd}  8.1n 0)
vrowen rowen_s 0 pwl(0 {vdd}  2n {vdd}  2.1n 0  4.2n 0  4.3n {vdd}  7n {vdd}  7.1n 0  8.5n 0  8.6n {vdd})
vcut   cut_s   0 pwl(0 {vdd}  3n {vdd}  3.1n 0  4.2n 0  4.3n {vdd})
va0    a0_s    0 {vdd}
va1    a1_s    0 0
va2    a2_s    0 {vdd}
va3    a3_s    0 0

xbwlen  wlen_s  vss vss vdd_b vdd_b wlen_b sky130_fd_sc_hd__buf_2
xbrowen rowen_s vss vss vdd_b vdd_b rowen_b sky130_fd_sc_hd__buf_2
xbcut   cut_s   vss vss vdd_b vdd_b cut_b sky130_fd_sc_hd__buf_2
xba0    a0_s    vss vss vdd_b vdd_b a0 sky130_fd_sc_hd__buf_2
xba1    a1_s    vss vss vdd_b vdd_b a1 sky130_fd_sc_hd__buf_2
xba2    a2_s    vss vss vdd_b vdd_b a2 sky130_fd_sc_hd__buf_2
xba3    a3_s    vss vss vdd_b vdd_b a3 sky130_fd_sc_hd__buf_2

xwlen  wlen_b vdd vdd vss vss vdd vdd wlen sky130_fd_sc_hd__and3_4
xrowen rowen_b rowen vdd vss se_driver
xcut   cut_b   cut   vdd vss se_driver

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------

xdec a0 a1 a2 a3 wlen cut rowen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl dpb vdd vss row_decoder

* ----------------------------------------------------------------------------
* Loads as in the macro
* ----------------------------------------------------------------------------

* row 5: sixteen cells on precharged bit lines; every row: its wire
xcell0  vdd vdd wl5 vdd vss bitcell
xcell1  vdd vdd wl5 vdd vss bitcell
xcell2  vdd vdd wl5 vdd vss bitcell
xcell3  vdd vdd wl5 vdd vss bitcell
xcell4  vdd vdd wl5 vdd vss bitcell
xcell5  vdd vdd wl5 vdd vss bitcell
xcell6  vdd vdd wl5 vdd vss bitcell
xcell7  vdd vdd wl5 vdd vss bitcell
xcell8  vdd vdd wl5 vdd vss bitcell
xcell9  vdd vdd wl5 vdd vss bitcell
xcell10 vdd vdd wl5 vdd vss bitcell
xcell11 vdd vdd wl5 vdd vss bitcell
xcell12 vdd vdd wl5 vdd vss bitcell
xcell13 vdd vdd wl5 vdd vss bitcell
xcell14 vdd vdd wl5 vdd vss bitcell
xcell15 vdd vdd wl5 vdd vss bitcell
cwl0  wl0 vss 8f
cwl1  wl1 vss 8f
cwl2  wl2 vss 8f
cwl3  wl3 vss 8f
cwl4  wl4 vss 8f
cwl5  wl5 vss 8f
cwl6  wl6 vss 8f
cwl7  wl7 vss 8f
cwl8  wl8 vss 8f
cwl9  wl9 vss 8f
cwl10 wl10 vss 8f
cwl11 wl11 vss 8f
cwl12 wl12 vss 8f
cwl13 wl13 vss 8f
cwl14 wl14 vss 8f
cwl15 wl15 vss 8f

* WLEN: the write and timer enable gates of the control block
xwen   wlen vdd vss vss vdd vdd wen  sky130_fd_sc_hd__and2_4
xrden  vss wlen vss vss vdd vdd rden sky130_fd_sc_hd__and2b_1

* DWL and DPB: the timer's starved stages, and DWL into the hold gate
xstartp vdd dwl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xstartn vss dwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
xcopyp  vdd dpb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xcopyn  vss dpb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
xhold   vss dwl vss vss vss vdd vdd hold sky130_fd_sc_hd__or3_4

.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}

.tran 5p 9n
.save v(wlen) v(rowen) v(cut) v(dwl) v(wl5) v(wl4)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

* Each delay runs between half-supply points. An unselected row (4) must
* stay below 10% of the supply throughout.
.control
run
let mid = 0.5 * vsup
let t_wlen_r = -1
let t_dwl = -1
let t_rowen = -1
let t_wl_r = -1
let t_cut = -1
let t_wl_cut = -1
let t_wlen_f = -1
let t_wl_f = -1
meas tran t_wlen_r when v(wlen)=mid rise=1
meas tran t_dwl    when v(dwl)=mid rise=1
meas tran t_rowen  when v(rowen)=mid rise=1
meas tran t_wl_r   when v(wl5)=mid rise=1
meas tran t_cut    when v(cut)=mid rise=1
meas tran t_wl_cut when v(wl5)=mid fall=1
meas tran t_wlen_f when v(wlen)=mid fall=2
meas tran t_wl_f   when v(wl5)=mid fall=2
meas tran wl4_peak max v(wl4)
let ok = (t_wlen_r gt 0) and (t_dwl gt t_wlen_r) and (t_rowen gt 0) and (t_wl_r gt t_rowen)
let ok = ok and (t_cut gt 0) and (t_wl_cut gt t_cut) and (t_wlen_f gt 0) and (t_wl_f gt t_wlen_f)
if ok = 0
  echo "error: a word-line edge is missing or out of order"
  quit 1
end
if wl4_peak gt 0.1 * vsup
  echo "error: an unselected row rose"
  quit 1
end
let dwl_ns = (t_dwl - t_wlen_r) * 1e9
let wl_rise_ns = (t_wl_r - t_rowen) * 1e9
let wl_cut_fall_ns = (t_wl_cut - t_cut) * 1e9
let wl_wlen_fall_ns = (t_wl_f - t_wlen_f) * 1e9
echo "dwl_ns = $&dwl_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_cut_fall_ns = $&wl_cut_fall_ns"
echo "wl_wlen_fall_ns = $&wl_wlen_fall_ns"
.endc
.end
