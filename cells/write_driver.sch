v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch: placeholder, ports only} -260 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=BL}
C {lab_pin.sym} -200 -240 0 0 {name=l1 lab=BL}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {lab_pin.sym} -200 -220 0 0 {name=l2 lab=BLB}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=WEN}
C {lab_pin.sym} -200 -200 0 0 {name=l3 lab=WEN}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=DIN}
C {lab_pin.sym} -200 -180 0 0 {name=l4 lab=DIN}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VDD}
C {lab_pin.sym} -200 -160 0 0 {name=l5 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -200 -140 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MSTUB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=ls0_60 lab=BL}
C {lab_pin.sym} 220 30 0 0 {name=ls0_30 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=ls0_60 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=ls0_90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MSTUB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=ls1_60 lab=BLB}
C {lab_pin.sym} 420 30 0 0 {name=ls1_30 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=ls1_60 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=ls1_90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MSTUB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=ls2_60 lab=WEN}
C {lab_pin.sym} 620 30 0 0 {name=ls2_30 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=ls2_60 lab=VSS}
C {lab_pin.sym} 620 90 0 0 {name=ls2_90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MSTUB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=ls3_60 lab=DIN}
C {lab_pin.sym} 820 30 0 0 {name=ls3_30 lab=VSS}
C {lab_pin.sym} 820 60 0 0 {name=ls3_60 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=ls3_90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MSTUBP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=lsp1 lab=VDD}
C {lab_pin.sym} 20 -290 0 0 {name=lsp2 lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=lsp3 lab=VDD}
C {lab_pin.sym} 20 -230 0 0 {name=lsp4 lab=VDD}
