v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2.sch: predecode line gated off by CUT} -260 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPA L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPB L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slow series pull-up, the line only returns in the low phase} 40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MNB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {B pulls the line down alone, the first stage of the cut} 160 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=B}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=A}
C {lab_pin.sym} 100 60 0 0 {name=l4 lab=B}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -160 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 -90 0 0 {name=l8 lab=n1}
C {lab_pin.sym} 20 -60 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 140 30 0 0 {name=l12 lab=Y}
C {lab_pin.sym} 20 60 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 140 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 140 90 0 0 {name=l16 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {opin.sym} -100 -200 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
