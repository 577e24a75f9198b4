* column_offset: input offset of the drawn column's sense amplifier by bisection
* ----------------------------------------------------------------------------
* column_offset.sp: signed sense-amplifier offset of the extracted column
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bit-line sources
* ----------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vss  vss 0 0

* dv is BL minus BLB, and the higher line sits at VDD as in a read
.param dv = 0
vbl  bl_src  0 {vdd - max(-dv, 0)}
vblb blb_src 0 {vdd - max(dv, 0)}

* about 10 kOhm, near the output impedance of a reading cell
xrbl  bl_src  bl  vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xrblb blb_src blb vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* ----------------------------------------------------------------------------
* Sense enable and output loads
* ----------------------------------------------------------------------------

* about the edge of the buffered SE line across 16 columns (10 to 90% in
* 0.17 ns, as sense_offset gives)
vse se 0 pwl(0 0  0.55n 0  0.76n {vdd})

* about the input load of the output latch
csaq  saq  vss 3f
csaqb saqb vss 3f

* ----------------------------------------------------------------------------
* Drawn column with every word line low, precharge and write driver off
* ----------------------------------------------------------------------------

x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss se saq saqb vdd vss sram_column

* Every cell starts from a known state. The column is simulated from its
* flat extraction, whose inner nets are named xcellN_q.
.ic v(x1.xcell0_q)={vdd} v(x1.xcell0_qb)=0
.ic v(x1.xcell1_q)=0 v(x1.xcell1_qb)={vdd}
.ic v(x1.xcell2_q)={vdd} v(x1.xcell2_qb)=0
.ic v(x1.xcell3_q)=0 v(x1.xcell3_qb)={vdd}
.ic v(x1.xcell4_q)={vdd} v(x1.xcell4_qb)=0
.ic v(x1.xcell5_q)=0 v(x1.xcell5_qb)={vdd}
.ic v(x1.xcell6_q)={vdd} v(x1.xcell6_qb)=0
.ic v(x1.xcell7_q)=0 v(x1.xcell7_qb)={vdd}
.ic v(x1.xcell8_q)={vdd} v(x1.xcell8_qb)=0
.ic v(x1.xcell9_q)=0 v(x1.xcell9_qb)={vdd}
.ic v(x1.xcell10_q)={vdd} v(x1.xcell10_qb)=0
.ic v(x1.xcell11_q)=0 v(x1.xcell11_qb)={vdd}
.ic v(x1.xcell12_q)={vdd} v(x1.xcell12_qb)=0
.ic v(x1.xcell13_q)=0 v(x1.xcell13_qb)={vdd}
.ic v(x1.xcell14_q)={vdd} v(x1.xcell14_qb)=0
.ic v(x1.xcell15_q)=0 v(x1.xcell15_qb)={vdd}

.tran 5p 2n
.save v(saq) v(saqb)

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------

* The run keeps its mismatch draw across alterparam and reset. Both ends of
* the range are tried first, and no offset is printed unless they disagree.
.control
set lo = -0.1
set hi = 0.1

alterparam dv = $lo
reset
run
meas tran qlo  find v(saq)  at=1.9n
meas tran qblo find v(saqb) at=1.9n
let decision = qblo lt qlo
set low_is_one = $&decision

alterparam dv = $hi
reset
run
meas tran qhi  find v(saq)  at=1.9n
meas tran qbhi find v(saqb) at=1.9n
let decision = qbhi lt qhi
set high_is_one = $&decision

let valid = $high_is_one - $low_is_one
if valid eq 1
  repeat 10
    let mid = ($lo + $hi) / 2
    set mid = $&mid
    alterparam dv = $mid
    reset
    run
    meas tran qmid  find v(saq)  at=1.9n
    meas tran qbmid find v(saqb) at=1.9n
    if qbmid lt qmid
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let offset_mv = ($lo + $hi) / 2 * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "the decision does not change across the range of dv"
end
.endc
.end
