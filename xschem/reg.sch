v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
reg.sch : static C2MOS master-slave register with clear
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLR}
C {devices/opin.sym} -250 -330 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -250 -300 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -250 -270 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -250 -240 0 0 {name=p7 lab=VSS}
T {Every latch is written by a clocked CMOS stage whose feedback stage is off while it writes, so no write is ratioed.} -400 -640 0 0 0.2 0.2 {}
T {CLR forces M and S low through their NOR gates, so Q stays low when CLR ends in either clock phase.} -400 -620 0 0 0.2 0.2 {}
T {local clock} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=CKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 0.84: two clocked gates} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {master, open while CK is low} -60 100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPD W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l10 lab=md}
C {devices/lab_pin.sym} -20 220 0 0 {name=l11 lab=D}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=VDD}
T {W 1.26: two in series, MB rise at ss} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 220 0 0 {name=MPMC W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 190 0 1 {name=l13 lab=md}
C {devices/lab_pin.sym} 360 250 0 1 {name=l14 lab=MB}
C {devices/lab_pin.sym} 320 220 0 0 {name=l15 lab=CK}
C {devices/lab_pin.sym} 360 220 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 220 0 0 {name=MNMC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 1 {name=l17 lab=MB}
C {devices/lab_pin.sym} 700 250 0 1 {name=l18 lab=ms}
C {devices/lab_pin.sym} 660 220 0 0 {name=l19 lab=CKB}
C {devices/lab_pin.sym} 700 220 0 1 {name=l20 lab=VSS}
T {W 0.84: two in series, MB fall} 740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 220 0 0 {name=MND W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l21 lab=ms}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l23 lab=D}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l24 lab=VSS}
T {master loop, NOR with CLR and clocked keeper} -60 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPMR W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=mr}
C {devices/lab_pin.sym} -20 440 0 0 {name=l27 lab=CLR}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=VDD}
T {W 1.26: two in series, M rise at ss} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 440 0 0 {name=MPM W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l29 lab=mr}
C {devices/lab_pin.sym} 360 470 0 1 {name=l30 lab=M}
C {devices/lab_pin.sym} 320 440 0 0 {name=l31 lab=MB}
C {devices/lab_pin.sym} 360 440 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l33 lab=M}
C {devices/lab_pin.sym} 700 470 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 660 440 0 0 {name=l35 lab=MB}
C {devices/lab_pin.sym} 700 440 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 440 0 0 {name=MNMR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l37 lab=M}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l39 lab=CLR}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=MPMK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l42 lab=mk}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l43 lab=M}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l44 lab=VDD}
T {minimum: holds MB while CK is high} 1420 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPMKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l45 lab=mk}
C {devices/lab_pin.sym} 20 690 0 1 {name=l46 lab=MB}
C {devices/lab_pin.sym} -20 660 0 0 {name=l47 lab=CKB}
C {devices/lab_pin.sym} 20 660 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 660 0 0 {name=MNMKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 1 {name=l49 lab=MB}
C {devices/lab_pin.sym} 360 690 0 1 {name=l50 lab=mj}
C {devices/lab_pin.sym} 320 660 0 0 {name=l51 lab=CK}
C {devices/lab_pin.sym} 360 660 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 660 0 0 {name=MNMK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 1 {name=l53 lab=mj}
C {devices/lab_pin.sym} 700 690 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 660 660 0 0 {name=l55 lab=M}
C {devices/lab_pin.sym} 700 660 0 1 {name=l56 lab=VSS}
T {slave, open while CK is high} -60 760 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPS W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 20 910 0 1 {name=l58 lab=sd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l59 lab=M}
C {devices/lab_pin.sym} 20 880 0 1 {name=l60 lab=VDD}
T {W 1.68: two in series, SB rise sets the Q fall} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 880 0 0 {name=MPSC W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 850 0 1 {name=l61 lab=sd}
C {devices/lab_pin.sym} 360 910 0 1 {name=l62 lab=SB}
C {devices/lab_pin.sym} 320 880 0 0 {name=l63 lab=CKB}
C {devices/lab_pin.sym} 360 880 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 880 0 0 {name=MNSC W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 850 0 1 {name=l65 lab=SB}
C {devices/lab_pin.sym} 700 910 0 1 {name=l66 lab=ss}
C {devices/lab_pin.sym} 660 880 0 0 {name=l67 lab=CK}
C {devices/lab_pin.sym} 700 880 0 1 {name=l68 lab=VSS}
T {W 1.0: two in series, SB fall sets the Q rise} 740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 880 0 0 {name=MNS W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l69 lab=ss}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l71 lab=M}
C {devices/lab_pin.sym} 1040 880 0 1 {name=l72 lab=VSS}
T {slave loop, NOR with CLR and clocked keeper} -60 980 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPSR W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l74 lab=sr}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l75 lab=CLR}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l76 lab=VDD}
T {W 0.84: drives the keeper only} 60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1100 0 0 {name=MPSN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l77 lab=sr}
C {devices/lab_pin.sym} 360 1130 0 1 {name=l78 lab=S}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l79 lab=SB}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 1100 0 0 {name=MNSN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l81 lab=S}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l83 lab=SB}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1100 0 0 {name=MNSR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l85 lab=S}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l87 lab=CLR}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1100 0 0 {name=MPSK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l90 lab=sk}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l91 lab=S}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l92 lab=VDD}
T {minimum: holds SB while CK is low} 1420 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MPSKC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l93 lab=sk}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l94 lab=SB}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l95 lab=CK}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 1320 0 0 {name=MNSKC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1290 0 1 {name=l97 lab=SB}
C {devices/lab_pin.sym} 360 1350 0 1 {name=l98 lab=sj}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l99 lab=CKB}
C {devices/lab_pin.sym} 360 1320 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 1320 0 0 {name=MNSK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1290 0 1 {name=l101 lab=sj}
C {devices/lab_pin.sym} 700 1350 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 660 1320 0 0 {name=l103 lab=S}
C {devices/lab_pin.sym} 700 1320 0 1 {name=l104 lab=VSS}
T {outputs} -60 1420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MPQ W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l106 lab=Q}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l107 lab=SB}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l108 lab=VDD}
T {W 1.26/0.64: two gate inputs and wire} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1540 0 0 {name=MNQ W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1510 0 1 {name=l109 lab=Q}
C {devices/lab_pin.sym} 360 1570 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 320 1540 0 0 {name=l111 lab=SB}
C {devices/lab_pin.sym} 360 1540 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1540 0 0 {name=MPQB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1510 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l114 lab=QB}
C {devices/lab_pin.sym} 660 1540 0 0 {name=l115 lab=Q}
C {devices/lab_pin.sym} 700 1540 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1540 0 0 {name=MNQB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1510 0 1 {name=l117 lab=QB}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1000 1540 0 0 {name=l119 lab=Q}
C {devices/lab_pin.sym} 1040 1540 0 1 {name=l120 lab=VSS}
