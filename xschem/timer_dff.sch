v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timer_dff.sch : register, nfet write, asynchronous clear
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLR}
C {devices/opin.sym} -250 -330 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -250 -300 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -250 -270 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -250 -240 0 0 {name=p7 lab=VSS}
T {Both latches are written through nfet stacks and restored by cross-coupled inverters.} -400 -640 0 0 0.2 0.2 {}
T {CLR pulls the master and the slave low, so Q stays low when CLR ends in either clock phase.} -400 -620 0 0 0.2 0.2 {}
T {local clock and data inverters} -60 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MPCK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=ckb}
C {devices/lab_pin.sym} -20 20 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 lab=VDD}
T {W 0.84: one tail gate, sharp at ss} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 20 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -10 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 20 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 360 20 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 20 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 50 0 1 {name=l10 lab=db}
C {devices/lab_pin.sym} 660 20 0 0 {name=l11 lab=D}
C {devices/lab_pin.sym} 700 20 0 1 {name=l12 lab=VDD}
T {complement for the second write stack} 740 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 20 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -10 0 1 {name=l13 lab=db}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l16 lab=VSS}
T {master, written by nfets while CK is low} -60 140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNMT W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=mt}
C {devices/lab_pin.sym} 20 290 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {W 1.26: shared tail of both stacks} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=MNMW1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l21 lab=mb}
C {devices/lab_pin.sym} 360 290 0 1 {name=l22 lab=mt}
C {devices/lab_pin.sym} 320 260 0 0 {name=l23 lab=D}
C {devices/lab_pin.sym} 360 260 0 1 {name=l24 lab=VSS}
T {W 1.26: beats a minimum pfet at ff} 400 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=MNMW0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l25 lab=m}
C {devices/lab_pin.sym} 700 290 0 1 {name=l26 lab=mt}
C {devices/lab_pin.sym} 660 260 0 0 {name=l27 lab=db}
C {devices/lab_pin.sym} 700 260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 260 0 0 {name=MPM1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l30 lab=m}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l31 lab=mb}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l32 lab=VDD}
T {minimum: restoring only} 1080 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MNM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l33 lab=m}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l35 lab=mb}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPM2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 20 510 0 1 {name=l38 lab=mb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l39 lab=m}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 480 0 0 {name=MNM2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 450 0 1 {name=l41 lab=mb}
C {devices/lab_pin.sym} 360 510 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l43 lab=m}
C {devices/lab_pin.sym} 360 480 0 1 {name=l44 lab=VSS}
T {slave, written by nfets while CK is high} -60 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNST W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l45 lab=st}
C {devices/lab_pin.sym} 20 750 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -20 720 0 0 {name=l47 lab=CK}
C {devices/lab_pin.sym} 20 720 0 1 {name=l48 lab=VSS}
T {W 1.68: the capture edge, nfets decide} 60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 720 0 0 {name=MNSW1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 690 0 1 {name=l49 lab=sb}
C {devices/lab_pin.sym} 360 750 0 1 {name=l50 lab=st}
C {devices/lab_pin.sym} 320 720 0 0 {name=l51 lab=m}
C {devices/lab_pin.sym} 360 720 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 720 0 0 {name=MNSW0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 690 0 1 {name=l53 lab=s}
C {devices/lab_pin.sym} 700 750 0 1 {name=l54 lab=st}
C {devices/lab_pin.sym} 660 720 0 0 {name=l55 lab=mb}
C {devices/lab_pin.sym} 700 720 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 720 0 0 {name=MPS1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l58 lab=s}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l59 lab=sb}
C {devices/lab_pin.sym} 1040 720 0 1 {name=l60 lab=VDD}
T {W 1.26: the restoring rise sets the falling output at ss} 1080 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 720 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l61 lab=s}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1340 720 0 0 {name=l63 lab=sb}
C {devices/lab_pin.sym} 1380 720 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MPS2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 970 0 1 {name=l66 lab=sb}
C {devices/lab_pin.sym} -20 940 0 0 {name=l67 lab=s}
C {devices/lab_pin.sym} 20 940 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 940 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 910 0 1 {name=l69 lab=sb}
C {devices/lab_pin.sym} 360 970 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 320 940 0 0 {name=l71 lab=s}
C {devices/lab_pin.sym} 360 940 0 1 {name=l72 lab=VSS}
T {asynchronous clear} -60 1060 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MNCM W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l73 lab=m}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l75 lab=CLR}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l76 lab=VSS}
T {clears the master for a clear that ends while CK is high} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1180 0 0 {name=MNCS W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1150 0 1 {name=l77 lab=s}
C {devices/lab_pin.sym} 360 1210 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l79 lab=CLR}
C {devices/lab_pin.sym} 360 1180 0 1 {name=l80 lab=VSS}
T {W 1.26: overrides the slave} 400 1130 0 0 0.2 0.2 {}
T {outputs, each rising on a node pulled down by nfets} -60 1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1420 0 0 {name=MPQ W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l82 lab=Q}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l83 lab=sb}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l84 lab=VDD}
T {W 1.68: predecoder or gate input and wire} 60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1420 0 0 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1390 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 360 1450 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l87 lab=sb}
C {devices/lab_pin.sym} 360 1420 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1420 0 0 {name=MPQB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1390 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 700 1450 0 1 {name=l90 lab=QB}
C {devices/lab_pin.sym} 660 1420 0 0 {name=l91 lab=s}
C {devices/lab_pin.sym} 700 1420 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1420 0 0 {name=MNQB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1390 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 1040 1450 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1000 1420 0 0 {name=l95 lab=s}
C {devices/lab_pin.sym} 1040 1420 0 1 {name=l96 lab=VSS}
