v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_bias.sch: replica read-stack bias for the delay stage} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -590 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -560 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MNI L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable inverter} 40 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -440 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 -470 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -410 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -440 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -660 0 0 {name=MPG1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide series pair, ON gates the settling time} 340 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -660 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 320 -690 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -630 0 0 {name=l11 lab=G1}
C {lab_pin.sym} 320 -660 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MPG2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bias runs from EN until STOP} 340 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -560 0 0 {name=l13 lab=STOP}
C {lab_pin.sym} 320 -590 0 0 {name=l14 lab=G1}
C {lab_pin.sym} 320 -530 0 0 {name=l15 lab=ON}
C {lab_pin.sym} 320 -560 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -440 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 320 -470 0 0 {name=l18 lab=ON}
C {lab_pin.sym} 320 -410 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -440 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -440 0 0 {name=l21 lab=STOP}
C {lab_pin.sym} 520 -470 0 0 {name=l22 lab=ON}
C {lab_pin.sym} 520 -410 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -440 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MRA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bit-cell access device, gate at VDD} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 60 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 320 90 0 0 {name=l27 lab=R0}
C {lab_pin.sym} 320 60 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MRD0 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bit-cell pull-down, gate high while on} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 160 0 0 {name=l29 lab=ON}
C {lab_pin.sym} 320 130 0 0 {name=l30 lab=R0}
C {lab_pin.sym} 320 190 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 160 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MPD L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {one replica current, drain near VDD less one threshold} 340 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -160 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 320 -190 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 320 -130 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 320 -160 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MPM L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half copy, so the bias draws 1.5 cell currents} 740 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -160 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 720 -190 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 720 -130 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 720 -160 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reference of the starving device} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 260 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 920 230 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 920 290 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 920 260 0 0 {name=l52 lab=VSS}
T {Both bias nodes are clamped while EN is low, so every cycle starts the bias from the same state whatever the cycles before. Left floating they decayed by leakage, and SE moved with the history of reads and writes.} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {VBN clamp} 1140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 260 0 0 {name=l60 lab=ENB}
C {lab_pin.sym} 1120 230 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 1120 260 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1120 290 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=MCP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {VBP clamp} 1140 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -160 0 0 {name=l64 lab=EN}
C {lab_pin.sym} 1120 -190 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 -160 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1120 -130 0 0 {name=l67 lab=VBP}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=EN}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=STOP}
C {opin.sym} -100 -200 0 0 {name=p3 lab=VBN}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VSS}
