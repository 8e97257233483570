v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
reg.sch : static master-slave register with clear
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLR}
C {devices/opin.sym} -250 -330 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -250 -300 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -250 -270 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -250 -240 0 0 {name=p7 lab=VSS}
T {The master is a clocked CMOS latch whose keeper stage is off while it writes, and the slave a NAND set-reset latch, so no write is ratioed.} -400 -640 0 0 0.2 0.2 {}
T {WS, WF, WP and WN are instance parameters, widened where Q is on a critical path.} -400 -600 0 0 0.2 0.2 {}
T {Every output edge comes through one pfet or an nfet stack. No rising edge waits on series pfets, which are slow at ss.} -400 -620 0 0 0.2 0.2 {}
T {local clock and clear} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=CKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum: two clocked gates} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPCL W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=CLRB}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=CLR}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=VDD}
T {W 0.84: CLRB falls through the nfet, rises with margin} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNCL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=CLRB}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=CLR}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
T {master, open while CK is low} -60 100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=md}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 lab=D}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VDD}
T {W 0.84: two in series, settles within the set-up at ss} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 220 0 0 {name=MPMC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 190 0 1 {name=l21 lab=md}
C {devices/lab_pin.sym} 360 250 0 1 {name=l22 lab=MB}
C {devices/lab_pin.sym} 320 220 0 0 {name=l23 lab=CK}
C {devices/lab_pin.sym} 360 220 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 220 0 0 {name=MNMC W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 1 {name=l25 lab=MB}
C {devices/lab_pin.sym} 700 250 0 1 {name=l26 lab=ms}
C {devices/lab_pin.sym} 660 220 0 0 {name=l27 lab=CKB}
C {devices/lab_pin.sym} 700 220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 220 0 0 {name=MND W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l29 lab=ms}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l31 lab=D}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l32 lab=VSS}
T {master loop, NOR with CLR and clocked keeper} -60 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPMR W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l34 lab=mr}
C {devices/lab_pin.sym} -20 440 0 0 {name=l35 lab=CLR}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VDD}
T {W 0.84: two in series, M rise at ss} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 440 0 0 {name=MPM W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l37 lab=mr}
C {devices/lab_pin.sym} 360 470 0 1 {name=l38 lab=M}
C {devices/lab_pin.sym} 320 440 0 0 {name=l39 lab=MB}
C {devices/lab_pin.sym} 360 440 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l41 lab=M}
C {devices/lab_pin.sym} 700 470 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 660 440 0 0 {name=l43 lab=MB}
C {devices/lab_pin.sym} 700 440 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 440 0 0 {name=MNMR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l45 lab=M}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l47 lab=CLR}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=MPMK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l50 lab=mk}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l51 lab=M}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l52 lab=VDD}
T {minimum: holds MB while CK is high} 1420 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPMKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l53 lab=mk}
C {devices/lab_pin.sym} 20 690 0 1 {name=l54 lab=MB}
C {devices/lab_pin.sym} -20 660 0 0 {name=l55 lab=CKB}
C {devices/lab_pin.sym} 20 660 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 660 0 0 {name=MNMKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 1 {name=l57 lab=MB}
C {devices/lab_pin.sym} 360 690 0 1 {name=l58 lab=mj}
C {devices/lab_pin.sym} 320 660 0 0 {name=l59 lab=CK}
C {devices/lab_pin.sym} 360 660 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 660 0 0 {name=MNMK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 1 {name=l61 lab=mj}
C {devices/lab_pin.sym} 700 690 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 660 660 0 0 {name=l63 lab=M}
C {devices/lab_pin.sym} 700 660 0 1 {name=l64 lab=VSS}
T {slave set and reset, NAND2 of CK with M and MB on one clocked foot} -60 760 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNS W=WS L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l65 lab=SB}
C {devices/lab_pin.sym} 20 910 0 1 {name=l66 lab=sf}
C {devices/lab_pin.sym} -20 880 0 0 {name=l67 lab=M}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=VSS}
T {WS: sets clock to Q with the foot} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 880 0 0 {name=MNR W=WS L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 850 0 1 {name=l69 lab=RB}
C {devices/lab_pin.sym} 360 910 0 1 {name=l70 lab=sf}
C {devices/lab_pin.sym} 320 880 0 0 {name=l71 lab=MB}
C {devices/lab_pin.sym} 360 880 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 880 0 0 {name=MNF W=WF L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 850 0 1 {name=l73 lab=sf}
C {devices/lab_pin.sym} 700 910 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 660 880 0 0 {name=l75 lab=CK}
C {devices/lab_pin.sym} 700 880 0 1 {name=l76 lab=VSS}
T {WF: one clocked nfet serves both sides, because only one of M and MB is high} 740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 880 0 0 {name=MPSC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l78 lab=SB}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l79 lab=CK}
C {devices/lab_pin.sym} 1040 880 0 1 {name=l80 lab=VDD}
T {minimum: returns high while CK is low} 1080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 880 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l82 lab=SB}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l83 lab=M}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPRC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l86 lab=RB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l87 lab=CK}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 1100 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 360 1130 0 1 {name=l90 lab=RB}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l91 lab=MB}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l92 lab=VDD}
T {slave latch, Q is NAND2 of SB and QB, QB is NAND3 of RB, Q and CLRB} -60 1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MPQS W=WP L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l94 lab=Q}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l95 lab=SB}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l96 lab=VDD}
T {WP and WN: set by the load on Q and QB} 60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1320 0 0 {name=MPQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1290 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 360 1350 0 1 {name=l98 lab=Q}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l99 lab=QB}
C {devices/lab_pin.sym} 360 1320 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 1320 0 0 {name=MNQS W=WN L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1290 0 1 {name=l101 lab=Q}
C {devices/lab_pin.sym} 700 1350 0 1 {name=l102 lab=qn}
C {devices/lab_pin.sym} 660 1320 0 0 {name=l103 lab=SB}
C {devices/lab_pin.sym} 700 1320 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1320 0 0 {name=MNQ W=WN L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1290 0 1 {name=l105 lab=qn}
C {devices/lab_pin.sym} 1040 1350 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1000 1320 0 0 {name=l107 lab=QB}
C {devices/lab_pin.sym} 1040 1320 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1320 0 0 {name=MPBR W=WP L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1290 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1380 1350 0 1 {name=l110 lab=QB}
C {devices/lab_pin.sym} 1340 1320 0 0 {name=l111 lab=RB}
C {devices/lab_pin.sym} 1380 1320 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l114 lab=QB}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l115 lab=Q}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 1540 0 0 {name=MPBC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1510 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 360 1570 0 1 {name=l118 lab=QB}
C {devices/lab_pin.sym} 320 1540 0 0 {name=l119 lab=CLRB}
C {devices/lab_pin.sym} 360 1540 0 1 {name=l120 lab=VDD}
T {W 0.84: the clear sets QB within a few gate delays at ss} 400 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1540 0 0 {name=MNBR W=WN L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1510 0 1 {name=l121 lab=QB}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l122 lab=bn}
C {devices/lab_pin.sym} 660 1540 0 0 {name=l123 lab=RB}
C {devices/lab_pin.sym} 700 1540 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1540 0 0 {name=MNB W=WN L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1510 0 1 {name=l125 lab=bn}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l126 lab=bm}
C {devices/lab_pin.sym} 1000 1540 0 0 {name=l127 lab=Q}
C {devices/lab_pin.sym} 1040 1540 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1540 0 0 {name=MNBC W=WN L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1510 0 1 {name=l129 lab=bm}
C {devices/lab_pin.sym} 1380 1570 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1340 1540 0 0 {name=l131 lab=CLRB}
C {devices/lab_pin.sym} 1380 1540 0 1 {name=l132 lab=VSS}
