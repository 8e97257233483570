v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder_enable.sch : enable of one predecoder line, NAND3 and inverter
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -250 -330 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -250 -300 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -250 -270 0 0 {name=p6 lab=VSS}
T {NAND3, EN nearest the output} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=YB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum: A and B move only while EN is low} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=YB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=YB}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=VDD}
T {W 0.84: ends the wordline pulse} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNE W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=YB}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=n1}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
T {W 2.0: three in series, the enable's rising edge} 1080 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MNB W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=n2}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l19 lab=B}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNA W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 lab=A}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {output inverter} -60 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPY W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=Y}
C {devices/lab_pin.sym} -20 440 0 0 {name=l27 lab=YB}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=VDD}
T {W 4.0: four driver inputs and the line} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 440 0 0 {name=MNY W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l29 lab=Y}
C {devices/lab_pin.sym} 360 470 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 320 440 0 0 {name=l31 lab=YB}
C {devices/lab_pin.sym} 360 440 0 1 {name=l32 lab=VSS}
