v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch: placeholder, ports only} -260 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=BL}
C {lab_pin.sym} -200 -240 0 0 {name=l1 lab=BL}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {lab_pin.sym} -200 -220 0 0 {name=l2 lab=BLB}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=PCB}
C {lab_pin.sym} -200 -200 0 0 {name=l3 lab=PCB}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {lab_pin.sym} -200 -180 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MSTUB0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=ls0_60 lab=BL}
C {lab_pin.sym} 220 30 0 0 {name=ls0_30 lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=ls0_60 lab=VDD}
C {lab_pin.sym} 220 90 0 0 {name=ls0_90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MSTUB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=ls1_60 lab=BLB}
C {lab_pin.sym} 420 30 0 0 {name=ls1_30 lab=VDD}
C {lab_pin.sym} 420 60 0 0 {name=ls1_60 lab=VDD}
C {lab_pin.sym} 420 90 0 0 {name=ls1_90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MSTUB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=ls2_60 lab=PCB}
C {lab_pin.sym} 620 30 0 0 {name=ls2_30 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=ls2_60 lab=VDD}
C {lab_pin.sym} 620 90 0 0 {name=ls2_90 lab=VDD}
