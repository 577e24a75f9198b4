v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_cap.sch: MOS load capacitor of one trim step} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MC L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one trim step} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=C}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=C}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
