v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch: NMOS write driver with data inverter} -260 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=WEN}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=DIN}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=DIN}
C {lab_pin.sym} 20 -190 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -160 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l4 lab=DINB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data inverter, off the critical path} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=DIN}
C {lab_pin.sym} 20 -90 0 0 {name=l6 lab=DINB}
C {lab_pin.sym} 20 -60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNWL L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {WEN next to the bit line keeps the data node off it} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 60 0 0 {name=l9 lab=WEN}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 220 60 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l12 lab=nl}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNDL L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l13 lab=DINB}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=nl}
C {lab_pin.sym} 220 160 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 190 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNWR L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l17 lab=WEN}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=BLB}
C {lab_pin.sym} 420 60 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l20 lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MNDR L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stacks twice the first width for the drawn bit line} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 160 0 0 {name=l21 lab=DIN}
C {lab_pin.sym} 420 130 0 0 {name=l22 lab=nr}
C {lab_pin.sym} 420 160 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 190 0 0 {name=l24 lab=VSS}
