v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================} -400 -560 0 0 0.3 0.3 {}
T {bitcell.sch : 8T cell with decoupled read stack} -400 -530 0 0 0.3 0.3 {}
T {=============================================} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -440 0 0 {name=p1 lab=WWL}
C {devices/ipin.sym} -380 -410 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -380 -380 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -380 -350 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -380 -320 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -380 -290 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -380 -260 0 0 {name=p7 lab=VSS}
T {Storage core on VDDA} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPUQ W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l4 lab=VDDA}
T {L 0.5: leakage and fs hold; L 0.25 leaks 10x at fs 70 C} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MPDQ W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l5 lab=Q}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l8 lab=VSS}
T {1.0/0.15: hold at sf 0 C, clear of the steep mismatch range} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPUQB W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=QB}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MPDQB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l13 lab=QB}
C {devices/lab_pin.sym} -20 20 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 20 50 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 20 0 1 {name=l16 lab=VSS}
T {Write access} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MAXQ W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=WBL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {W 0.6: write flip under 0.5 ns at fs 1.1 V 0 C} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MAXQB W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} -20 320 0 0 {name=l22 lab=WWL}
C {devices/lab_pin.sym} 20 350 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} 20 320 0 1 {name=l24 lab=VSS}
T {Read stack} 0 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MRA W=0.79 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 lab=RBL}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=RWL}
C {devices/lab_pin.sym} 20 530 0 1 {name=l27 lab=RDN}
C {devices/lab_pin.sym} 20 500 0 1 {name=l28 lab=VSS}
T {0.79/0.30: 22 uA per stack at ss by IC sizing; L 0.30 for DIBL and matching} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MRD W=0.79 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l29 lab=RDN}
C {devices/lab_pin.sym} -20 620 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 20 650 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 620 0 1 {name=l32 lab=VSS}
