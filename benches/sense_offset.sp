* sense_offset: input offset of the column sense amplifier by bisection
* ----------------------------------------------------------------------------
* sense_offset.sp: signed input offset, bit lines driven by sources, SE from
* the macro's se_driver with the macro's SE load
* ----------------------------------------------------------------------------
*
* The input offset is the split that sources on BL and BLB must set for the
* amplifier to decide either way. The sources drive the bit lines with
* nothing in series, so the lines hold through the decision, as a precharged
* or floating bit line of the macro does not move by a source's IR drop.

.include $ROOT/spice/sram_column.spice

* Wire of one drawn column on SE (wire_se), typed out with the schematic column
.include $ROOT/spice/sram_column_sch.spice

* ----------------------------------------------------------------------------
* Supply and bit-line sources
* ----------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vss  vss 0 0

* dv is BL minus BLB, and the higher line sits at VDD as in a read
.param dv = 0
vbl  bl  0 {vdd - max(-dv, 0)}
vblb blb 0 {vdd - max(dv, 0)}

* ----------------------------------------------------------------------------
* Sense enable from the macro's driver
* ----------------------------------------------------------------------------

* The timer's ramp falls 90 to 10 % in 0.28 ns at ff and 0.37 ns at tt at
* code 2, so a linear 0.35 ns fall (0.28 ns 90 to 10 %) stands for it.
vramp ramp 0 pwl(0 {vdd}  0.5n {vdd}  0.85n 0)
xdrv  ramp se vdd vss se_driver

* the other 15 amplifiers on SE: tail and the two reset PMOS, as gate loads
* of the sizes in cells/sense_amp.sch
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

* SE wire of the other fifteen columns and the 5 fF of the macro's feed;
* the drawn column's own SE wire is in its extraction
cwire_se se vss {(15 * wire_se + 5) * 1e-15}

* ----------------------------------------------------------------------------
* Column with every word line low, precharge and write driver off
* ----------------------------------------------------------------------------

x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss se saq saqb vdd vss sram_column

* the macro's output latch and Q load
xlatch saq saqb q vdd vss dout_latch
xload  q vss vss vdd vdd qn sky130_fd_sc_hd__inv_2
cload  q vss 10f

* The cells are left to the operating point, so the deck runs on the
* schematic and on the extracted column alike. With every word line low
* their leakage draws nanoamperes from the sources.

.tran 5p 2.2n
.save v(saq) v(saqb)

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------

* The run keeps its mismatch draw across alterparam and reset. Both ends of
* the range (+-100 mV) are tried first, and no offset is printed unless they
* disagree. Ten halvings leave 0.2 mV; SAQ and SAQB are read at 2.1 ns.
.control
set lo = -0.1
set hi = 0.1

alterparam dv = $lo
reset
run
meas tran qlo  find v(saq)  at=2.1n
meas tran qblo find v(saqb) at=2.1n
let decision = qblo lt qlo
set low_is_one = $&decision

alterparam dv = $hi
reset
run
meas tran qhi  find v(saq)  at=2.1n
meas tran qbhi find v(saqb) at=2.1n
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
    meas tran qmid  find v(saq)  at=2.1n
    meas tran qbmid find v(saqb) at=2.1n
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
