v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timer_nand4r.sch : four-input NAND with a fast reset input
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=C}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=D}
C {devices/opin.sym} -250 -300 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -250 -270 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -250 -240 0 0 {name=p7 lab=VSS}
T {parallel pull-ups} -60 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -20 20 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 lab=VDD}
T {W 0.84: return edge only, but for D} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 20 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -10 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 lab=Y}
C {devices/lab_pin.sym} 320 20 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 360 20 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 20 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 50 0 1 {name=l10 lab=Y}
C {devices/lab_pin.sym} 660 20 0 0 {name=l11 lab=C}
C {devices/lab_pin.sym} 700 20 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 20 0 0 {name=MPD W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 3.36: D is the read reset, which returns the output into a driver of 12 um at ss} 1080 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 -10 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l14 lab=Y}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l16 lab=VDD}
T {series pull-downs, A nearest the output} -60 140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNA W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 20 290 0 1 {name=l18 lab=n1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {W 1.68: four in series, the launch edge} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=MNB W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 360 290 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l23 lab=B}
C {devices/lab_pin.sym} 360 260 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=MNC W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} 700 290 0 1 {name=l26 lab=n3}
C {devices/lab_pin.sym} 660 260 0 0 {name=l27 lab=C}
C {devices/lab_pin.sym} 700 260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=MND W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l29 lab=n3}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l31 lab=D}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l32 lab=VSS}
