v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cut_driver.sch: row cut buffer from the ramp} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {first stage as in se_driver, so both trip together} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=RAMP}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=X1}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=RAMP}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=X1}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 220 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=X2}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {timed edge falls here} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=X2}
C {lab_pin.sym} 220 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {four predecode gates and their wire} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -60 0 0 {name=l17 lab=X2}
C {lab_pin.sym} 420 -90 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=CUT}
C {lab_pin.sym} 420 -60 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {falling edge follows EN, ahead of precharge} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 60 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=CUT}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=RAMP}
C {opin.sym} -100 -220 0 0 {name=p2 lab=CUT}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VSS}
