* sense_offset: input offset of the column sense amplifier by bisection
* ----------------------------------------------------------------------------
* sense_offset.sp: signed sense-amplifier offset
* ----------------------------------------------------------------------------

.include $ROOT/spice/sram_column.spice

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
* Sense enable
* ----------------------------------------------------------------------------

vse  se_in 0 pwl(0 0  0.5n 0  0.6n {vdd})
xbse se_in vss vss vdd vdd se sky130_fd_sc_hd__buf_8

* the other 15 tails on SE, as gate loads of the same size
xtail0  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail1  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail2  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail3  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail4  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail5  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail6  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail7  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail8  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail9  vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail10 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail11 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail12 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail13 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xtail14 vss se vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1

* estimated wire capacitance of the SE net across 16 columns
cwire_se se vss 20f

* ----------------------------------------------------------------------------
* Column with every word line low, precharge and write driver off
* ----------------------------------------------------------------------------

x1 bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss se saq saqb vdd vss sram_column

* about the input load of the output latch, which is not drawn, so the
* extracted row has only drawn blocks beside kit devices
csaq  saq  vss 3f
csaqb saqb vss 3f

* The cells are left to the operating point, so the deck runs on the
* schematic and on the extracted column alike. With every word line low
* their leakage moves the bit lines by microvolts through the sources.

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
