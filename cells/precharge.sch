v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch: bit-line precharge and equaliser} -260 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=PCB}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBL L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {full write swing on the drawn bit line back to 1 mV within 2 ns at ss} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PCB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=BL}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPBLB L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=PCB}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=BLB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPEQ L=0.15 W=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equaliser, half a pull-up} 440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=PCB}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=BLB}
