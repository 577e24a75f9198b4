v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dout_latch.sch: set-reset output latch with Q buffer} -260 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=SAQ}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=SAQB}
C {opin.sym} -100 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=SAQB}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=state}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=stateb}
C {lab_pin.sym} 220 -130 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -70 0 0 {name=l8 lab=state}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND set side, 0.42 all round: SAQB low to Q in 0.32 ns at ss} 40 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 20 0 0 {name=l9 lab=SAQB}
C {lab_pin.sym} 20 -10 0 0 {name=l10 lab=state}
C {lab_pin.sym} 20 20 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l12 lab=ns}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=stateb}
C {lab_pin.sym} 20 90 0 0 {name=l14 lab=ns}
C {lab_pin.sym} 20 120 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=SAQ}
C {lab_pin.sym} 420 -130 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l20 lab=stateb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l21 lab=state}
C {lab_pin.sym} 620 -130 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -100 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -70 0 0 {name=l24 lab=stateb}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND reset side, SAQ low resets} 440 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 20 0 0 {name=l25 lab=SAQ}
C {lab_pin.sym} 420 -10 0 0 {name=l26 lab=stateb}
C {lab_pin.sym} 420 20 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 50 0 0 {name=l28 lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l29 lab=state}
C {lab_pin.sym} 420 90 0 0 {name=l30 lab=nr}
C {lab_pin.sym} 420 120 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPQ L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l33 lab=stateb}
C {lab_pin.sym} 820 -130 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l36 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=MNQ L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Q buffer 1.5 to 0.75 for inv_2 plus 10 fF} 840 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 20 0 0 {name=l37 lab=stateb}
C {lab_pin.sym} 820 -10 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 820 20 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 50 0 0 {name=l40 lab=VSS}
