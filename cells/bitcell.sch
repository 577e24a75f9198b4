v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch: 6T storage cell} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPL L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L 0.25, as 0.15 leaks 3.7 nA at ff, 85 C} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNL L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5x access width for read SNM} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MAL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum width, 103 uA read at sf} -300 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MPR L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L 0.25, as 0.15 leaks 3.7 nA at ff, 85 C} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MNR L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5x access width for read SNM} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MAR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum width, 103 uA read at sf} 400 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=QB}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=Q}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -220 60 0 0 {name=l9 lab=WL}
C {lab_pin.sym} -180 30 0 0 {name=l10 lab=BL}
C {lab_pin.sym} -180 60 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -180 90 0 0 {name=l12 lab=Q}
C {lab_pin.sym} 280 -60 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 320 -90 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -60 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l16 lab=QB}
C {lab_pin.sym} 280 60 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 320 60 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 90 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 480 60 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 520 30 0 0 {name=l22 lab=BLB}
C {lab_pin.sym} 520 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 90 0 0 {name=l24 lab=QB}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VSS}
