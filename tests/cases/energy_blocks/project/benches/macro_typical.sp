* macro_typical: made-up macro for the energy split tests

.include $ROOT/spice/blocks.spice
.include $ROOT/spice/segmora.spice

* supplies: the macro's own, and one for bench drivers and loads
vmacro vdd_m 0 {vdd}
vbench vdd_b 0 {vdd}

* macro
xdut clk q0
+ vdd_m 0 segmora
xql0 q0 0 0 vdd_b vdd_b qn0 sky130_fd_sc_hd__inv_2
cql0 q0 0 10f

.tran 10p 650.0n 0 500p

.control
save v(clk) v(q0) i(vmacro)
run
set wr_singlescale
set wr_vecnames
wrdata macro_typical.dat v(clk) v(q0) i(vmacro)
.endc
.end
