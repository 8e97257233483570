v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timer_nand2f.sch : two-input NAND, wide pull-ups
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=B}
C {devices/opin.sym} -250 -360 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -250 -330 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -250 -300 0 0 {name=p5 lab=VSS}
T {parallel pull-ups} -60 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MPA W=5.04 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -20 20 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 lab=VDD}
T {W 5.04: the launch rises through one pfet into five gate inputs} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 20 0 0 {name=MPB W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -10 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 lab=Y}
C {devices/lab_pin.sym} 320 20 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 360 20 0 1 {name=l8 lab=VDD}
T {W 2.52: latch restore only} 400 -30 0 0 0.2 0.2 {}
T {series pull-downs} -60 140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNA W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l11 lab=A}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {W 1.68: two in series, the clear edge} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=MNB W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 360 290 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l15 lab=B}
C {devices/lab_pin.sym} 360 260 0 1 {name=l16 lab=VSS}
