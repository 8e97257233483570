v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timer_latch.sch : replica of the column latch for SAE width
============================================================} -400 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=SAE}
C {devices/opin.sym} -600 -520 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=VSS}
T {Written to 0 as SAE rises, the column latch's slower write at every corner} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MSAEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l3 lab=SAEB}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l4 lab=VDD}
T {copies of the column latch: SAE inverter, input stack with SO held low} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MSAEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l5 lab=SAEB}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MINP1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=INP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MINP2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l13 lab=INP}
C {devices/lab_pin.sym} -20 20 0 0 {name=l14 lab=SAEB}
C {devices/lab_pin.sym} 20 50 0 1 {name=l15 lab=QN}
C {devices/lab_pin.sym} 20 20 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MINN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l17 lab=QN}
C {devices/lab_pin.sym} -20 140 0 0 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 20 170 0 1 {name=l19 lab=INN}
C {devices/lab_pin.sym} 20 140 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MINN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=INN}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=VSS}
T {Feedback, as in the column latch} 700 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MFBP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l26 lab=Q}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l27 lab=FBP}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=MFBP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l29 lab=FBP}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l31 lab=QN}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MFBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l33 lab=QN}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l34 lab=SAEB}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l35 lab=FBN}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MFBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l37 lab=FBN}
C {devices/lab_pin.sym} 680 20 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 720 50 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 20 0 1 {name=l40 lab=VSS}
T {Reset once RBLR is back above the trip} 700 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=MDP W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 680 220 0 0 {name=l42 lab=D}
C {devices/lab_pin.sym} 720 250 0 1 {name=l43 lab=DB}
C {devices/lab_pin.sym} 720 220 0 1 {name=l44 lab=VDD}
T {W 1.26: the reset starts as soon as D falls, at the end of the read cycle} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 310 0 1 {name=l45 lab=DB}
C {devices/lab_pin.sym} 680 340 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 720 370 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 340 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=MRST W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l49 lab=QN}
C {devices/lab_pin.sym} 680 460 0 0 {name=l50 lab=DB}
C {devices/lab_pin.sym} 720 490 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 720 460 0 1 {name=l52 lab=VSS}
T {waits for D to fall: a reset while D is high would start a second SAE} 760 440 0 0 0.2 0.2 {}
T {Output inverter and the column's Q load} 1400 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -340 0 0 {name=MOUTP W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l54 lab=QN}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l55 lab=Q}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l56 lab=VDD}
T {copies MOUTP and MOUTN} 1460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=MOUTN W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l57 lab=Q}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l58 lab=QN}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MCQ W=1.4 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l64 lab=VSS}
T {1.4/1.0 gate with the SAE NAND: about the 20 fF and kit inverter on each Q} 1460 -120 0 0 0.2 0.2 {}
