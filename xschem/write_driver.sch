v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
write_driver.sch : data register and bitline pair driver
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=WEN}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=SLEEP}
C {devices/opin.sym} -250 -300 0 0 {name=p5 lab=WBL}
C {devices/opin.sym} -250 -270 0 0 {name=p6 lab=WBLB}
C {devices/iopin.sym} -250 -240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -250 -210 0 0 {name=p8 lab=VSS}
T {data register} -60 -120 0 0 0.35 0.35 {}
C {reg.sym} 0 0 0 0 {name=xdata}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} -60 40 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=DQ}
C {devices/lab_pin.sym} 60 20 0 1 {name=l4 lab=DQB}
C {devices/lab_pin.sym} 60 40 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 60 60 0 1 {name=l6 lab=VSS}
T {control inverters} -60 100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPWI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=WENB}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 lab=WEN}
C {devices/lab_pin.sym} 20 220 0 1 {name=l10 lab=VDD}
T {minimum: one NAND input} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 220 0 0 {name=MNWI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 190 0 1 {name=l11 lab=WENB}
C {devices/lab_pin.sym} 360 250 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 320 220 0 0 {name=l13 lab=WEN}
C {devices/lab_pin.sym} 360 220 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 220 0 0 {name=MPSI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 700 250 0 1 {name=l16 lab=SLEEPB}
C {devices/lab_pin.sym} 660 220 0 0 {name=l17 lab=SLEEP}
C {devices/lab_pin.sym} 700 220 0 1 {name=l18 lab=VDD}
T {minimum: three NAND inputs} 740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 220 0 0 {name=MNSI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l19 lab=SLEEPB}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l21 lab=SLEEP}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l22 lab=VSS}
T {WBL pull-down gate, WEN and not D, or SLEEP} -60 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPL1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l24 lab=XL}
C {devices/lab_pin.sym} -20 440 0 0 {name=l25 lab=WEN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l26 lab=VDD}
T {minimum: one gate load} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 440 0 0 {name=MPL2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 360 470 0 1 {name=l28 lab=XL}
C {devices/lab_pin.sym} 320 440 0 0 {name=l29 lab=DQB}
C {devices/lab_pin.sym} 360 440 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=MNL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l31 lab=XL}
C {devices/lab_pin.sym} 700 470 0 1 {name=l32 lab=NL1}
C {devices/lab_pin.sym} 660 440 0 0 {name=l33 lab=WEN}
C {devices/lab_pin.sym} 700 440 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 440 0 0 {name=MNL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l35 lab=NL1}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l37 lab=DQB}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=MPL3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l40 lab=GL}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l41 lab=XL}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l42 lab=VDD}
T {W 0.84: drives the 2.0 pull-down gate} 1420 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPL4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l44 lab=GL}
C {devices/lab_pin.sym} -20 660 0 0 {name=l45 lab=SLEEPB}
C {devices/lab_pin.sym} 20 660 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 660 0 0 {name=MNL4 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 1 {name=l47 lab=GL}
C {devices/lab_pin.sym} 360 690 0 1 {name=l48 lab=NL2}
C {devices/lab_pin.sym} 320 660 0 0 {name=l49 lab=XL}
C {devices/lab_pin.sym} 360 660 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 660 0 0 {name=MNL3 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 1 {name=l51 lab=NL2}
C {devices/lab_pin.sym} 700 690 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 660 660 0 0 {name=l53 lab=SLEEPB}
C {devices/lab_pin.sym} 700 660 0 1 {name=l54 lab=VSS}
T {WBLB pull-down gate, WEN and D, or SLEEP} -60 760 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPR1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 20 910 0 1 {name=l56 lab=XR}
C {devices/lab_pin.sym} -20 880 0 0 {name=l57 lab=WEN}
C {devices/lab_pin.sym} 20 880 0 1 {name=l58 lab=VDD}
T {minimum: one gate load} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 880 0 0 {name=MPR2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 850 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 360 910 0 1 {name=l60 lab=XR}
C {devices/lab_pin.sym} 320 880 0 0 {name=l61 lab=DQ}
C {devices/lab_pin.sym} 360 880 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 880 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 850 0 1 {name=l63 lab=XR}
C {devices/lab_pin.sym} 700 910 0 1 {name=l64 lab=NR1}
C {devices/lab_pin.sym} 660 880 0 0 {name=l65 lab=WEN}
C {devices/lab_pin.sym} 700 880 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 880 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l67 lab=NR1}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l69 lab=DQ}
C {devices/lab_pin.sym} 1040 880 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 880 0 0 {name=MPR3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l72 lab=GR}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l73 lab=XR}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l74 lab=VDD}
T {W 0.84: drives the 2.0 pull-down gate} 1420 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPR4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l76 lab=GR}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l77 lab=SLEEPB}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 1100 0 0 {name=MNR4 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l79 lab=GR}
C {devices/lab_pin.sym} 360 1130 0 1 {name=l80 lab=NR2}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l81 lab=XR}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 1100 0 0 {name=MNR3 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l83 lab=NR2}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l85 lab=SLEEPB}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l86 lab=VSS}
T {precharge gate, low only when idle and awake} -60 1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MPP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l88 lab=PG}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l89 lab=WENB}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l90 lab=VDD}
T {minimum: two precharge gates} 60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1320 0 0 {name=MPP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1290 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 360 1350 0 1 {name=l92 lab=PG}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l93 lab=SLEEPB}
C {devices/lab_pin.sym} 360 1320 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 1320 0 0 {name=MNP2 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1290 0 1 {name=l95 lab=PG}
C {devices/lab_pin.sym} 700 1350 0 1 {name=l96 lab=NP1}
C {devices/lab_pin.sym} 660 1320 0 0 {name=l97 lab=WENB}
C {devices/lab_pin.sym} 700 1320 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1320 0 0 {name=MNP1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1290 0 1 {name=l99 lab=NP1}
C {devices/lab_pin.sym} 1040 1350 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1000 1320 0 0 {name=l101 lab=SLEEPB}
C {devices/lab_pin.sym} 1040 1320 0 1 {name=l102 lab=VSS}
T {bitline pair} -60 1420 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNBL W=2.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l103 lab=WBL}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l105 lab=GL}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l106 lab=VSS}
T {W 2.0: WBL to 0 within 1 ns of WEN at fs, and holds it against the cell} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1540 0 0 {name=MNBLB W=2.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1510 0 1 {name=l107 lab=WBLB}
C {devices/lab_pin.sym} 360 1570 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 320 1540 0 0 {name=l109 lab=GR}
C {devices/lab_pin.sym} 360 1540 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1540 0 0 {name=MPBL W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1510 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l112 lab=WBL}
C {devices/lab_pin.sym} 660 1540 0 0 {name=l113 lab=PG}
C {devices/lab_pin.sym} 700 1540 0 1 {name=l114 lab=VDD}
T {W 1.0: restores 25 fF after a write} 740 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1540 0 0 {name=MPBLB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1510 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l116 lab=WBLB}
C {devices/lab_pin.sym} 1000 1540 0 0 {name=l117 lab=PG}
C {devices/lab_pin.sym} 1040 1540 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1540 0 0 {name=MPH W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1510 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1380 1570 0 1 {name=l120 lab=XH}
C {devices/lab_pin.sym} 1340 1540 0 0 {name=l121 lab=SLEEP}
C {devices/lab_pin.sym} 1380 1540 0 1 {name=l122 lab=VDD}
T {cuts the cross-coupled pair in sleep, when both gates are low, so no crowbar} 1420 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPXL W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l123 lab=XH}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l124 lab=WBL}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l125 lab=WBLB}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l126 lab=VDD}
T {W 0.84: holds the high side during a write} 60 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1760 0 0 {name=MPXR W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1730 0 1 {name=l127 lab=XH}
C {devices/lab_pin.sym} 360 1790 0 1 {name=l128 lab=WBLB}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l129 lab=WBL}
C {devices/lab_pin.sym} 360 1760 0 1 {name=l130 lab=VDD}
