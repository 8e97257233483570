v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
write_driver_dff.sch : edge-triggered register, TG master-slave
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=D}
C {devices/opin.sym} -250 -360 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -250 -330 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -250 -300 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -250 -270 0 0 {name=p6 lab=VSS}
T {local clocks} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=CKN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum: CLK pin load and energy} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=CKN}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPC2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=CKP}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=CKN}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=CKP}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=CKN}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
T {master latch, open while CLK low} -60 100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=M}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=D}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 lab=CKN}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {minimum TG, flop energy} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 220 0 0 {name=MPM1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 190 0 1 {name=l21 lab=D}
C {devices/lab_pin.sym} 360 250 0 1 {name=l22 lab=M}
C {devices/lab_pin.sym} 320 220 0 0 {name=l23 lab=CKP}
C {devices/lab_pin.sym} 360 220 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 220 0 0 {name=MPM2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 700 250 0 1 {name=l26 lab=MB}
C {devices/lab_pin.sym} 660 220 0 0 {name=l27 lab=M}
C {devices/lab_pin.sym} 700 220 0 1 {name=l28 lab=VDD}
T {W 1.26/0.5: drives QB through the slave TG} 740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 220 0 0 {name=MNM2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l29 lab=MB}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l31 lab=M}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 220 0 0 {name=MPM3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l34 lab=MF1}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l35 lab=MB}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l36 lab=VDD}
T {minimum: weak feedback, TG wins} 1420 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 220 0 0 {name=MPM4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l37 lab=MF1}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l38 lab=M}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l39 lab=CKN}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNM4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=M}
C {devices/lab_pin.sym} 20 470 0 1 {name=l42 lab=MF2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=CKP}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 440 0 0 {name=MNM3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l45 lab=MF2}
C {devices/lab_pin.sym} 360 470 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 320 440 0 0 {name=l47 lab=MB}
C {devices/lab_pin.sym} 360 440 0 1 {name=l48 lab=VSS}
T {slave latch, open while CLK high} -60 540 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNS1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=QB}
C {devices/lab_pin.sym} 20 690 0 1 {name=l50 lab=MB}
C {devices/lab_pin.sym} -20 660 0 0 {name=l51 lab=CKP}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VSS}
T {W 0.64: QB drives a NAND input directly} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 660 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 1 {name=l53 lab=MB}
C {devices/lab_pin.sym} 360 690 0 1 {name=l54 lab=QB}
C {devices/lab_pin.sym} 320 660 0 0 {name=l55 lab=CKN}
C {devices/lab_pin.sym} 360 660 0 1 {name=l56 lab=VDD}
T {W 0.84: passes the QB rise, the slow edge} 400 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 660 0 0 {name=MPS3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 700 690 0 1 {name=l58 lab=SF1}
C {devices/lab_pin.sym} 660 660 0 0 {name=l59 lab=Q}
C {devices/lab_pin.sym} 700 660 0 1 {name=l60 lab=VDD}
T {minimum: weak feedback, TG wins} 740 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 660 0 0 {name=MPS4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l61 lab=SF1}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l62 lab=QB}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l63 lab=CKP}
C {devices/lab_pin.sym} 1040 660 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 660 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l65 lab=QB}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l66 lab=SF2}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l67 lab=CKN}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 660 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l69 lab=SF2}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l71 lab=Q}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l72 lab=VSS}
T {output} -60 760 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 20 910 0 1 {name=l74 lab=Q}
C {devices/lab_pin.sym} -20 880 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 20 880 0 1 {name=l76 lab=VDD}
T {W 0.84/0.84: NAND input and wire at fs} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 880 0 0 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 850 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 360 910 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 320 880 0 0 {name=l79 lab=QB}
C {devices/lab_pin.sym} 360 880 0 1 {name=l80 lab=VSS}
