v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer_dffr.sch : rising-edge flop, asynchronous clear} -400 -700 0 0 0.4 0.4 {}
T {The master holds not(D) through a NAND with RB and the slave drives Q through a NOR with R,} -400 -650 0 0 0.2 0.2 {}
T {so a clear that ends while CLK is high leaves both latches at 0.} -400 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 lab=clkb}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {local clock inverter} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPR W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=rb}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l11 lab=R}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l13 lab=rb}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l15 lab=R}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNTA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l18 lab=m1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l19 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {master pass gate} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPTA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l21 lab=D}
C {devices/lab_pin.sym} 320 30 0 1 {name=l22 lab=m1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 320 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPM1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l26 lab=m2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 lab=m1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPM2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l30 lab=m2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l31 lab=rb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNM1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l33 lab=m2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l34 lab=mn}
C {devices/lab_pin.sym} 580 150 0 0 {name=l35 lab=m1}
C {devices/lab_pin.sym} 620 150 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNM2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l37 lab=mn}
C {devices/lab_pin.sym} 620 330 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l39 lab=rb}
C {devices/lab_pin.sym} 620 300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPF1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l42 lab=f1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l43 lab=m2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
T {feedback: minimum} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l45 lab=f1}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l47 lab=m2}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNTB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l49 lab=f1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l50 lab=m1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l51 lab=CLK}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPTB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l53 lab=f1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l54 lab=m1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l55 lab=clkb}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNTC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l57 lab=m2}
C {devices/lab_pin.sym} 20 530 0 1 {name=l58 lab=s1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l59 lab=CLK}
C {devices/lab_pin.sym} 20 500 0 1 {name=l60 lab=VSS}
T {slave pass gate} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPTC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l61 lab=m2}
C {devices/lab_pin.sym} 320 530 0 1 {name=l62 lab=s1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l63 lab=clkb}
C {devices/lab_pin.sym} 320 500 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPS1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 620 530 0 1 {name=l66 lab=sp}
C {devices/lab_pin.sym} 580 500 0 0 {name=l67 lab=R}
C {devices/lab_pin.sym} 620 500 0 1 {name=l68 lab=VDD}
T {series pull-ups of the output NOR} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=MPS2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 1 {name=l69 lab=sp}
C {devices/lab_pin.sym} 620 680 0 1 {name=l70 lab=Q}
C {devices/lab_pin.sym} 580 650 0 0 {name=l71 lab=s1}
C {devices/lab_pin.sym} 620 650 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 620 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 920 680 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 880 650 0 0 {name=l75 lab=s1}
C {devices/lab_pin.sym} 920 650 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l79 lab=R}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MPF2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l82 lab=f2}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l83 lab=Q}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l84 lab=VDD}
T {feedback: minimum} 1560 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 650 0 0 {name=MNF2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l85 lab=f2}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l87 lab=Q}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MNTD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l89 lab=f2}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l90 lab=s1}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l91 lab=clkb}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MPTD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l93 lab=f2}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l94 lab=s1}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l95 lab=CLK}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l96 lab=VDD}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=R}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
