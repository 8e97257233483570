v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timer_nor2.sch : two-input NOR
============================================================} -400 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=B}
C {devices/opin.sym} -600 -520 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {W 3.36: two in series, rising at ss sets when the read reset starts} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MPB W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 20 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 20 50 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 20 20 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 280 140 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 320 170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 140 0 1 {name=l12 lab=VSS}
T {parallel pull-downs} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 580 140 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 620 170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 140 0 1 {name=l16 lab=VSS}
