v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timer_clear.sch : clear, the self-reset or SLEEP, active low
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=C}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=R}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=W}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=S}
C {devices/opin.sym} -250 -270 0 0 {name=p6 lab=Y}
C {devices/iopin.sym} -250 -240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -250 -210 0 0 {name=p8 lab=VSS}
T {Y = not((A or C) and (R or W) or S). The clear falls through nfets alone and ends once A and C are low.} -400 -640 0 0 0.2 0.2 {}
T {pull-down, the clear edge} -60 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNA W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=nx}
C {devices/lab_pin.sym} -20 20 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 lab=VSS}
T {W 1.26: two in series, the clear edge} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 20 0 0 {name=MNC W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -10 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 lab=nx}
C {devices/lab_pin.sym} 320 20 0 0 {name=l7 lab=C}
C {devices/lab_pin.sym} 360 20 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 20 0 0 {name=MNR W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l9 lab=nx}
C {devices/lab_pin.sym} 700 50 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 660 20 0 0 {name=l11 lab=R}
C {devices/lab_pin.sym} 700 20 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 20 0 0 {name=MNW W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -10 0 1 {name=l13 lab=nx}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l15 lab=W}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 20 0 0 {name=MNS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l19 lab=S}
C {devices/lab_pin.sym} 1380 20 0 1 {name=l20 lab=VSS}
T {W 0.84: SLEEP, not timed} 1420 -30 0 0 0.2 0.2 {}
T {pull-up, the release edge} -60 140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPS W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 lab=py}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 lab=S}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=VDD}
T {W 2.52: in series with two more} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 260 0 0 {name=MPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l25 lab=py}
C {devices/lab_pin.sym} 360 290 0 1 {name=l26 lab=pa}
C {devices/lab_pin.sym} 320 260 0 0 {name=l27 lab=A}
C {devices/lab_pin.sym} 360 260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 260 0 0 {name=MPC W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l29 lab=pa}
C {devices/lab_pin.sym} 700 290 0 1 {name=l30 lab=Y}
C {devices/lab_pin.sym} 660 260 0 0 {name=l31 lab=C}
C {devices/lab_pin.sym} 700 260 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 260 0 0 {name=MPR W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l33 lab=py}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l34 lab=pr}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l35 lab=R}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MPW W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l37 lab=pr}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l38 lab=Y}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l39 lab=W}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l40 lab=VDD}
