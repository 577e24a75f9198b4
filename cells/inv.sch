v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv.sch: static inverter for predecode and buffering} -260 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2x the NMOS for equal edges} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives four NAND3 inputs} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} -100 -200 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -150 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=VSS}
