v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch: StrongARM sense amplifier on the bit lines} -260 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=BL}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=SE}
C {opin.sym} -100 -180 0 0 {name=p4 lab=SAQ}
C {opin.sym} -100 -160 0 0 {name=p5 lab=SAQB}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=l1 lab=SE}
C {lab_pin.sym} 420 390 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 420 420 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 420 450 0 0 {name=l4 lab=VSS}
T {tail on SE, W 2 as sixteen of them load SE} 440 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 300 0 0 {name=MINL0 L=0.3 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l5 lab=BL}
C {lab_pin.sym} 60 270 0 0 {name=l6 lab=xl}
C {lab_pin.sym} 60 300 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 60 330 0 0 {name=l8 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=MINL1 L=0.3 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 200 270 0 0 {name=l10 lab=xl}
C {lab_pin.sym} 200 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 200 330 0 0 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MINR0 L=0.3 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 300 0 0 {name=l13 lab=BLB}
C {lab_pin.sym} 580 270 0 0 {name=l14 lab=xr}
C {lab_pin.sym} 580 300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 580 330 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MINR1 L=0.3 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 720 270 0 0 {name=l18 lab=xr}
C {lab_pin.sym} 720 300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 720 330 0 0 {name=l20 lab=tail}
T {input units on the bit lines, two a side for ABBA} 40 250 0 0 0.2 0.2 {}
T {0.9 um2 a side, set by offset and kick} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 0 {name=MNL0 L=0.3 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l21 lab=lat}
C {lab_pin.sym} 60 130 0 0 {name=l22 lab=latb}
C {lab_pin.sym} 60 160 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 60 190 0 0 {name=l24 lab=xl}
C {sky130_fd_pr/nfet_01v8.sym} 180 160 0 0 {name=MNL1 L=0.3 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 160 0 0 {name=l25 lab=lat}
C {lab_pin.sym} 200 130 0 0 {name=l26 lab=latb}
C {lab_pin.sym} 200 160 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 200 190 0 0 {name=l28 lab=xl}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=MNR0 L=0.3 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 160 0 0 {name=l29 lab=latb}
C {lab_pin.sym} 580 130 0 0 {name=l30 lab=lat}
C {lab_pin.sym} 580 160 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 580 190 0 0 {name=l32 lab=xr}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MNR1 L=0.3 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l33 lab=latb}
C {lab_pin.sym} 720 130 0 0 {name=l34 lab=lat}
C {lab_pin.sym} 720 160 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 190 0 0 {name=l36 lab=xr}
T {latch units, two a side, as wide as the 4 um column allows,} 40 85 0 0 0.2 0.2 {}
T {because their mismatch reaches the input at about 1.4} 40 100 0 0 0.2 0.2 {}
T {and a longer L slows them and raises that share} 40 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 40 0 0 {name=MPL L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 40 0 0 {name=l37 lab=lat}
C {lab_pin.sym} 200 10 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 200 40 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 200 70 0 0 {name=l40 lab=latb}
C {sky130_fd_pr/pfet_01v8.sym} 700 40 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 40 0 0 {name=l41 lab=latb}
C {lab_pin.sym} 720 10 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 720 40 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 720 70 0 0 {name=l44 lab=lat}
T {latch PMOS act late and add little offset} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=MRL L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -100 0 0 {name=l45 lab=SE}
C {lab_pin.sym} 200 -130 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 200 -100 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 200 -70 0 0 {name=l48 lab=latb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MRR L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l49 lab=SE}
C {lab_pin.sym} 720 -130 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 720 -100 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 720 -70 0 0 {name=l52 lab=lat}
T {latch nodes reset only} 740 -140 0 0 0.2 0.2 {}
T {x and tail charge through the latch units} 740 -125 0 0 0.2 0.2 {}
T {W 1.5 so that a read at ss resets within 1.4 ns} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPBL1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l53 lab=latb}
C {lab_pin.sym} 1020 -130 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 -70 0 0 {name=l56 lab=midb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNBL1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l57 lab=latb}
C {lab_pin.sym} 1020 -30 0 0 {name=l58 lab=midb}
C {lab_pin.sym} 1020 0 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 30 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPBL2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l61 lab=midb}
C {lab_pin.sym} 1220 -130 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 -100 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 -70 0 0 {name=l64 lab=SAQB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNBL2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l65 lab=midb}
C {lab_pin.sym} 1220 -30 0 0 {name=l66 lab=SAQB}
C {lab_pin.sym} 1220 0 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPBR1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l69 lab=lat}
C {lab_pin.sym} 1020 170 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l72 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNBR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l73 lab=lat}
C {lab_pin.sym} 1020 270 0 0 {name=l74 lab=mid}
C {lab_pin.sym} 1020 300 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 330 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPBR2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l77 lab=mid}
C {lab_pin.sym} 1220 170 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l80 lab=SAQ}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNBR2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l81 lab=mid}
C {lab_pin.sym} 1220 270 0 0 {name=l82 lab=SAQ}
C {lab_pin.sym} 1220 300 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 330 0 0 {name=l84 lab=VSS}
T {first stage skewed high to trip early on the falling latch node} 960 -160 0 0 0.2 0.2 {}
T {second stage pulls one output latch input down fast} 1160 350 0 0 0.2 0.2 {}
