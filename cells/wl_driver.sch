v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver.sch: word-line driver} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {6 um with no series device. While the word line is still rising the split grows with the square of the time it has been up, so a slow rise made the first trim step small} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {3 um for a fall within 0.1 ns after the select, the last stage of the cut} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=AN}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=AN}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=WL}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=WL}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=AN}
C {opin.sym} -100 -240 0 0 {name=p2 lab=WL}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VSS}
