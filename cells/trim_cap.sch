v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_cap.sch: gate-switched MOS load of one trim step} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MC L=0.5 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {The load is switched at its source and drain, not through a series gate. With S low the channel is on while the ramp is above a threshold, where SE switches. With S high it never does, and only overlap and depletion remain. A series transmission gate conducted only through its PMOS near VDD, so the step shrank at fs and grew at sf. W 4.5 gives about 36 ps a step at tt, 1.62 V, sized for 6 sigma of split on fs.} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=C}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=C}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=S}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=VSS}
