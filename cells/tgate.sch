v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch: transmission gate} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, its drains load RAMP} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 220 -90 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VSS}
