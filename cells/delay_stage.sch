v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_stage.sch: current-starved stage, falling ramp on RAMP} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPE L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {wide. EN alone resets the ramp, at the precharge, so the sense inputs reconnect to bit lines that the precharge holds} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 220 -90 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=RAMP}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {wide so that MNS alone sets the current} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=RAMP}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=N1}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNE L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 20 130 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=N2}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNS L=0.15 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {twelve times MND, six cell currents} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=EN}
C {opin.sym} -100 -200 0 0 {name=p3 lab=RAMP}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VSS}
