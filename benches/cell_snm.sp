Read static noise margin of the bit cell
* ----------------------------------------------------------------------------
* cell_snm.sp: read butterfly of one bit cell
* ----------------------------------------------------------------------------

* The storage nodes are forced from the top level through the flattened
* names xcell.q and xcell.qb, so both curves come from the same six devices
* and the same mismatch draw. Each forcing source sits behind a series
* resistor that is set low to force its node and high to release it.

.option num_threads=1
.csparam supply = {vdd}

* Read condition
vdd  vdd 0 {vdd}
vwl  wl  0 {vdd}
vbl  bl  0 {vdd}
vblb blb 0 {vdd}

xcell bl blb wl vdd 0 bitcell

* Forcing sources
vq   force_q  0 0
rq   force_q  xcell.q  1e13
vqb  force_qb 0 0
rqb  force_qb xcell.qb 1e13

.save v(xcell.q) v(xcell.qb)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* QB against forced Q
alter rq  = 1e-3
alter rqb = 1e13
dc vq 0 $&supply 2m
wrdata snm_forward.dat v(xcell.q) v(xcell.qb)

* Q against forced QB
alter rq  = 1e13
alter rqb = 1e-3
dc vqb 0 $&supply 2m
wrdata snm_reverse.dat v(xcell.q) v(xcell.qb)
.endc

.end
