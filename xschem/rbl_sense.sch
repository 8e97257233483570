v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rbl_sense.sch : read column precharge, sense and latch
============================================================} -400 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -640 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -380 -610 0 0 {name=p2 lab=PREB}
C {devices/ipin.sym} -380 -580 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -380 -550 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -380 -520 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -490 0 0 {name=p6 lab=VSS}
T {Precharge and keeper} 0 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MPRE W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l2 lab=PREB}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l3 lab=RBL}
C {devices/lab_pin.sym} 20 -540 0 1 {name=l4 lab=VDD}
T {W 4.0: RBLR with four bitlines and the full trim load back within 20 mV of VDD in 7 ns at ss} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MKEEP W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 lab=SO}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l7 lab=RBL}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l8 lab=VDD}
T {0.42/0.3: holds RBL against 15 leaking cells at ff and sf, off once SO rises} 60 -440 0 0 0.2 0.2 {}
T {Sense stage, open from the launch until precharge returns} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MSN W=0.84 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l9 lab=SO}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l10 lab=RBL}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l12 lab=VSS}
T {0.84/0.3: about 27 mV of offset; with the load it sets the DC trip, 0.81 V at ss and 0.94 V at ff} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MLD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 lab=SO}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=VDD}
T {0.42/0.15 alone, no series switch: 6 uA at ss, 19 uA at tt while RBL stays high} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MPREP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 20 0 0 {name=l18 lab=PREB}
C {devices/lab_pin.sym} 20 50 0 1 {name=l19 lab=PRE}
C {devices/lab_pin.sym} 20 20 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MPREN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l21 lab=PRE}
C {devices/lab_pin.sym} -20 140 0 0 {name=l22 lab=PREB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 140 0 1 {name=l24 lab=VSS}
T {load off in precharge, so the stage draws nothing between reads} 60 120 0 0 0.2 0.2 {}
T {SAE inverter} 700 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -540 0 0 {name=MSAEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l27 lab=SAEB}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l28 lab=VDD}
T {minimum: 17 of these load SAE} 760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=MSAEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l29 lab=SAEB}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l32 lab=VSS}
T {Latch input, written only while SAE is high} 700 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=MINP1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l34 lab=SO}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l35 lab=INP}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l36 lab=VDD}
T {series pfets wide: QN rises for a 0 within the SAE pulse at ss} 760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MINP2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l37 lab=INP}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l38 lab=SAEB}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l39 lab=QN}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MINN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l41 lab=QN}
C {devices/lab_pin.sym} 680 20 0 0 {name=l42 lab=SAE}
C {devices/lab_pin.sym} 720 50 0 1 {name=l43 lab=INN}
C {devices/lab_pin.sym} 720 20 0 1 {name=l44 lab=VSS}
T {SAE device next to QN: an SO that rose early leaves INN low, so QN falls as SAE rises} 760 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=MINN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 110 0 1 {name=l45 lab=INN}
C {devices/lab_pin.sym} 680 140 0 0 {name=l46 lab=SO}
C {devices/lab_pin.sym} 720 170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 140 0 1 {name=l48 lab=VSS}
T {Latch feedback, holding while SAE is low} 1400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -220 0 0 {name=MFBP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l51 lab=FBP}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MFBP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l53 lab=FBP}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l54 lab=SAE}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l55 lab=QN}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 20 0 0 {name=MFBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l57 lab=QN}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l58 lab=SAEB}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l59 lab=FBN}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MFBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l61 lab=FBN}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l64 lab=VSS}
T {Output inverter} 1400 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=MOUTP W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l66 lab=QN}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l67 lab=Q}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=l68 lab=VDD}
T {W 4.0: Q into a kit inverter and 20 fF at ss} 1460 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MOUTN W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l70 lab=QN}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l72 lab=VSS}
