v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder_predec.sch : NAND2, widths set by the instance
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=B}
C {devices/opin.sym} -250 -360 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -250 -330 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -250 -300 0 0 {name=p5 lab=VSS}
T {WP and WN are instance parameters, default 1.26 and 0.84, with B nearest the output.} -400 -640 0 0 0.2 0.2 {}
T {NAND2} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=WP L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPB W=WP L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=Y}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MNB W=WN L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=ns}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=B}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNA W=WN L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=ns}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=A}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
