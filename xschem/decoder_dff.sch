v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder_dff.sch : edge-triggered register, TG master-slave
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=CKP}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=CKN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=D}
C {devices/opin.sym} -250 -330 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -250 -300 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -250 -270 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -250 -240 0 0 {name=p7 lab=VSS}
T {master latch, open while CLK low} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=M}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CKN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {minimum TG, flop energy} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPM1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=D}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=M}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=CKP}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPM2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=MB}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=M}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=VDD}
T {W 1.26/0.5: drives QB through the slave TG} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNM2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=MB}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=M}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MPM3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=MF1}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l19 lab=MB}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l20 lab=VDD}
T {minimum: weak feedback, TG wins} 1420 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPM4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=MF1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l22 lab=M}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=CKN}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNM4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=M}
C {devices/lab_pin.sym} 20 250 0 1 {name=l26 lab=MF2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l27 lab=CKP}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 220 0 0 {name=MNM3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 190 0 1 {name=l29 lab=MF2}
C {devices/lab_pin.sym} 360 250 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 320 220 0 0 {name=l31 lab=MB}
C {devices/lab_pin.sym} 360 220 0 1 {name=l32 lab=VSS}
T {slave latch, open while CLK high} -60 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNS1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=QB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l34 lab=MB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l35 lab=CKP}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VSS}
T {W 0.64: QB carries two predecoder inputs} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 440 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l37 lab=MB}
C {devices/lab_pin.sym} 360 470 0 1 {name=l38 lab=QB}
C {devices/lab_pin.sym} 320 440 0 0 {name=l39 lab=CKN}
C {devices/lab_pin.sym} 360 440 0 1 {name=l40 lab=VDD}
T {W 0.84: passes the QB rise, the slow edge} 400 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 440 0 0 {name=MPS3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 700 470 0 1 {name=l42 lab=SF1}
C {devices/lab_pin.sym} 660 440 0 0 {name=l43 lab=Q}
C {devices/lab_pin.sym} 700 440 0 1 {name=l44 lab=VDD}
T {minimum: weak feedback, TG wins} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=MPS4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l45 lab=SF1}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l46 lab=QB}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l47 lab=CKP}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 440 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l49 lab=QB}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l50 lab=SF2}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l51 lab=CKN}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l53 lab=SF2}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l55 lab=Q}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l56 lab=VSS}
T {output} -60 540 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l58 lab=Q}
C {devices/lab_pin.sym} -20 660 0 0 {name=l59 lab=QB}
C {devices/lab_pin.sym} 20 660 0 1 {name=l60 lab=VDD}
T {W 0.84/0.84: two predecoder inputs at ss} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 660 0 0 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 1 {name=l61 lab=Q}
C {devices/lab_pin.sym} 360 690 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 320 660 0 0 {name=l63 lab=QB}
C {devices/lab_pin.sym} 360 660 0 1 {name=l64 lab=VSS}
