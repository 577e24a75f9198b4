* sense_q: SE to SAQ and SAQ to Q into the macro's Q load
* ----------------------------------------------------------------------------
* sense_q.sp: sense amplifier edges, kick and charge
* ----------------------------------------------------------------------------

.include $ROOT/spice/sram_column_sch.spice

.option num_threads=1

.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Supplies and bit-line sources
* ----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vcol   vdd_c 0 {vdd}
vss    vss   0 0
vbench vdd_b 0 {vdd}

* 50 mV of split, BL high for the first read and BLB high for the second
vbl  bl_src  0 pwl(0 {vdd}  2.8n {vdd}  2.9n {vdd - 0.05})
vblb blb_src 0 pwl(0 {vdd - 0.05}  2.8n {vdd - 0.05}  2.9n {vdd})

* about 10 kOhm, near the output impedance of a reading cell
xrbl  bl_src  bl  vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xrblb blb_src blb vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* ----------------------------------------------------------------------------
* Sense enable: two pulses
* ----------------------------------------------------------------------------

vse  se_s 0 pwl(0 0  1n 0  1.1n {vdd}  2.5n {vdd}  2.6n 0  4n 0  4.1n {vdd}  5.5n {vdd}  5.6n 0)
xbse se_s vss vss vdd_b vdd_b se sky130_fd_sc_hd__buf_8

* the other 15 amplifiers on SE: tail and the two reset PMOS, as gate loads
xtail0  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl0  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr0  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail1  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl1  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr1  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail2  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl2  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr2  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail3  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl3  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr3  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail4  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl4  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr4  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail5  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl5  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr5  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail6  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl6  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr6  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail7  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl7  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr7  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail8  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl8  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr8  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail9  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl9  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr9  vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail10 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl10 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr10 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail11 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl11 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr11 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail12 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl12 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr12 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail13 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl13 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr13 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xtail14 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrstl14 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
xrstr14 vdd se vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
cwire_se se vss {(15 * wire_se + 5) * 1e-15}

* ----------------------------------------------------------------------------
* Column, output latch and the macro's Q load
* ----------------------------------------------------------------------------

* The column has a supply of its own. With every word line low, precharge
* and write driver off, its other leaves only leak, so the charge drawn
* over a read is the amplifier's, its output buffers and wire included.
x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss se saq saqb vdd_c vss sram_column_sch

xlatch saq saqb q vdd vss dout_latch
xload  q vss vss vdd_b vdd_b qn sky130_fd_sc_hd__inv_2
cload  q vss 10f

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

* Q starts low, so the first read gives a rising Q and the second a falling one
.ic v(xlatch.state)=0 v(xlatch.stateb)={vdd}

.tran 5p 7.5n
.save v(se) v(saq) v(saqb) v(q) v(bl) v(blb) i(vcol)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

* BL high drops SAQB, which sets Q. Each edge is timed at half the supply,
* and the slower of the two reads is printed for each step. A read's charge
* is taken from 0.1 ns before its SE edge to 0.1 ns before the next one, so
* it holds the reset that follows the read, and the two reads are averaged.
* The kick is the largest move of the high bit line while SE is high.
.control
run
let mid = 0.5 * vsup
let t_se1 = -1
let t_se2 = -1
let t_saqb = -1
let t_saq = -1
let t_qr = -1
let t_qf = -1
meas tran t_se1  when v(se)=mid rise=1
meas tran t_se2  when v(se)=mid rise=2
meas tran t_saqb when v(saqb)=mid fall=1
meas tran t_saq  when v(saq)=mid fall=1
meas tran t_qr   when v(q)=mid rise=1
meas tran t_qf   when v(q)=mid fall=1
let t_se1f = -1
let t_se2f = -1
meas tran t_se1f when v(se)=mid fall=1
meas tran t_se2f when v(se)=mid fall=2
let ok = (t_se1 gt 0) and (t_se2 gt t_se1)
let ok = ok and (t_saqb gt t_se1) and (t_saqb lt t_se2)
let ok = ok and (t_saq gt t_se2) and (t_qr gt t_saqb) and (t_qf gt t_saq)
let ok = ok and (t_se1f gt t_saqb) and (t_se1f lt t_se2) and (t_se2f gt t_saq)
if ok
  let se_saqb_ns = (t_saqb - t_se1) * 1e9
  let se_saq_ns = (t_saq - t_se2) * 1e9
  let saqb_q_ns = (t_qr - t_saqb) * 1e9
  let saq_q_ns = (t_qf - t_saq) * 1e9
  echo "se_saqb_ns = $&se_saqb_ns"
  echo "se_saq_ns = $&se_saq_ns"
  echo "saqb_q_ns = $&saqb_q_ns"
  echo "saq_q_ns = $&saq_q_ns"
  let se_to_saq_ns = max(se_saqb_ns, se_saq_ns)
  let saq_to_q_ns = max(saqb_q_ns, saq_q_ns)
  echo "se_to_saq_ns = $&se_to_saq_ns"
  echo "saq_to_q_ns = $&saq_to_q_ns"

  * charge
  let w1 = t_se1 - 0.1n
  let w2 = t_se2 - 0.1n
  let w3 = t_se2 + (t_se2 - t_se1) - 0.1n
  meas tran q_read1 integ i(vcol) from=w1 to=w2
  meas tran q_read2 integ i(vcol) from=w2 to=w3
  let sense_charge_fc = -0.5 * (q_read1 + q_read2) * 1e15
  echo "sense_charge_fc = $&sense_charge_fc"

  * kick
  meas tran bl_se   find v(bl)  at=t_se1
  meas tran bl_lo   min  v(bl)  from=t_se1 to=t_se1f
  meas tran bl_hi   max  v(bl)  from=t_se1 to=t_se1f
  meas tran blb_se  find v(blb) at=t_se2
  meas tran blb_lo  min  v(blb) from=t_se2 to=t_se2f
  meas tran blb_hi  max  v(blb) from=t_se2 to=t_se2f
  let kick1 = max(bl_se - bl_lo, bl_hi - bl_se)
  let kick2 = max(blb_se - blb_lo, blb_hi - blb_se)
  let kick_mv = max(kick1, kick2) * 1000
  echo "kick_mv = $&kick_mv"
else
  echo "error: an edge is missing or out of order"
end
.endc
.end
