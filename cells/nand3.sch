v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3.sch: row select gate, predecoded lines and row enable} -260 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=MPB L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=MPC L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {3 um pull-ups: the select rise is the middle stage of the cut} 280 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNC L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNA L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of three; C (row enable) nearest the output, last to arrive} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 100 -60 0 0 {name=l2 lab=B}
C {lab_pin.sym} 220 -60 0 0 {name=l3 lab=C}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=C}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=B}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 140 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 140 -60 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 260 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 260 -60 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 140 -30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 260 -30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=Y}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 20 130 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 20 230 0 0 {name=l20 lab=n2}
C {lab_pin.sym} 20 60 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 290 0 0 {name=l24 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=C}
C {opin.sym} -100 -200 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -130 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -110 0 0 {name=p6 lab=VSS}
