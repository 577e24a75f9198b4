v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch: StrongARM sense amplifier with output buffers} -260 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=BL}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=SE}
C {opin.sym} -100 -180 0 0 {name=p4 lab=SAQ}
C {opin.sym} -100 -160 0 0 {name=p5 lab=SAQB}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail on SE, kept small as 16 of them load SE} 440 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 400 0 0 {name=l1 lab=SE}
C {lab_pin.sym} 420 370 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 420 430 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MINL0 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {input unit, four a side for ABBA, area set by offset} 40 280 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=inl}
C {lab_pin.sym} 20 270 0 0 {name=l6 lab=xl}
C {lab_pin.sym} 20 300 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l8 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=MINL1 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 300 0 0 {name=l9 lab=inl}
C {lab_pin.sym} 140 270 0 0 {name=l10 lab=xl}
C {lab_pin.sym} 140 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 140 330 0 0 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MINL2 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l13 lab=inl}
C {lab_pin.sym} 260 270 0 0 {name=l14 lab=xl}
C {lab_pin.sym} 260 300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 260 330 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MINL3 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 300 0 0 {name=l17 lab=inl}
C {lab_pin.sym} 380 270 0 0 {name=l18 lab=xl}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 380 330 0 0 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MINR0 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l21 lab=inr}
C {lab_pin.sym} 620 270 0 0 {name=l22 lab=xr}
C {lab_pin.sym} 620 300 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 330 0 0 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MINR1 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l25 lab=inr}
C {lab_pin.sym} 740 270 0 0 {name=l26 lab=xr}
C {lab_pin.sym} 740 300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 740 330 0 0 {name=l28 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MINR2 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 300 0 0 {name=l29 lab=inr}
C {lab_pin.sym} 860 270 0 0 {name=l30 lab=xr}
C {lab_pin.sym} 860 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 860 330 0 0 {name=l32 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MINR3 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l33 lab=inr}
C {lab_pin.sym} 980 270 0 0 {name=l34 lab=xr}
C {lab_pin.sym} 980 300 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 980 330 0 0 {name=l36 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MNL0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 160 0 0 {name=l37 lab=lat}
C {lab_pin.sym} 120 130 0 0 {name=l38 lab=latb}
C {lab_pin.sym} 120 160 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 120 190 0 0 {name=l40 lab=xl}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MNL1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l101 lab=lat}
C {lab_pin.sym} 320 130 0 0 {name=l102 lab=latb}
C {lab_pin.sym} 320 160 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 190 0 0 {name=l104 lab=xl}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MNR0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch units, two a side for ABBA, wide so their Vt mismatch reaches the input at about 0.45} 540 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 160 0 0 {name=l41 lab=latb}
C {lab_pin.sym} 520 130 0 0 {name=l42 lab=lat}
C {lab_pin.sym} 520 160 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 190 0 0 {name=l44 lab=xr}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MNR1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l105 lab=latb}
C {lab_pin.sym} 720 130 0 0 {name=l106 lab=lat}
C {lab_pin.sym} 720 160 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 720 190 0 0 {name=l108 lab=xr}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MPL L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=l45 lab=lat}
C {lab_pin.sym} 220 10 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 220 40 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 220 70 0 0 {name=l48 lab=latb}
C {sky130_fd_pr/pfet_01v8.sym} 600 40 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS mismatch barely reaches the input} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 40 0 0 {name=l49 lab=latb}
C {lab_pin.sym} 620 10 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 620 40 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 620 70 0 0 {name=l52 lab=lat}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MRL L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l53 lab=SE}
C {lab_pin.sym} 20 -130 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l56 lab=latb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MRR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l57 lab=SE}
C {lab_pin.sym} 220 -130 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 220 -70 0 0 {name=l60 lab=lat}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MRXL L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l61 lab=SE}
C {lab_pin.sym} 420 -130 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l64 lab=xl}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MRXR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset while SE is low} 640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -100 0 0 {name=l65 lab=SE}
C {lab_pin.sym} 620 -130 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 620 -100 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 620 -70 0 0 {name=l68 lab=xr}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPBL1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l69 lab=latb}
C {lab_pin.sym} 920 -130 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 920 -100 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 920 -70 0 0 {name=l72 lab=midb}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNBL1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small first stage keeps the latch nodes light, trips near VDD/2} 940 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l73 lab=latb}
C {lab_pin.sym} 920 -30 0 0 {name=l74 lab=midb}
C {lab_pin.sym} 920 0 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MPBL2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l77 lab=midb}
C {lab_pin.sym} 1120 -130 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1120 -100 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1120 -70 0 0 {name=l80 lab=SAQB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MNBL2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l81 lab=midb}
C {lab_pin.sym} 1120 -30 0 0 {name=l82 lab=SAQB}
C {lab_pin.sym} 1120 0 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 30 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPBR1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l85 lab=lat}
C {lab_pin.sym} 920 170 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 920 200 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l88 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNBR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l89 lab=lat}
C {lab_pin.sym} 920 270 0 0 {name=l90 lab=mid}
C {lab_pin.sym} 920 300 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 920 330 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPBR2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l93 lab=mid}
C {lab_pin.sym} 1120 170 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1120 200 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1120 230 0 0 {name=l96 lab=SAQ}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNBR2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives the output latch} 1140 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 300 0 0 {name=l97 lab=mid}
C {lab_pin.sym} 1120 270 0 0 {name=l98 lab=SAQ}
C {lab_pin.sym} 1120 300 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1120 330 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MISOL L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {isolation, opens as SE rises so the pair's kick stays off the bit line} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 500 0 0 {name=l109 lab=SE}
C {lab_pin.sym} 20 470 0 0 {name=l110 lab=BL}
C {lab_pin.sym} 20 500 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l112 lab=inl}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MISOR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l113 lab=SE}
C {lab_pin.sym} 620 470 0 0 {name=l114 lab=BLB}
C {lab_pin.sym} 620 500 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 620 530 0 0 {name=l116 lab=inr}
