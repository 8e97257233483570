v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================} -400 -620 0 0 0.3 0.3 {}
T {rbl_sense.sch : read column precharge, sense and latch} -400 -590 0 0 0.3 0.3 {}
T {=============================================} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -500 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -380 -470 0 0 {name=p2 lab=PREB}
C {devices/ipin.sym} -380 -440 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -380 -410 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -380 -380 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -350 0 0 {name=p6 lab=VSS}
T {Precharge and keeper} 0 -520 0 0 0.25 0.25 {}
T {Sense stage, nfet on RBL against a load open while PREB and SAE are high} 0 -220 0 0 0.25 0.25 {}
T {SAE inverter} 700 -520 0 0 0.25 0.25 {}
T {Latch input, written while SAE is high} 700 -220 0 0 0.25 0.25 {}
T {Latch feedback, holding while SAE is low} 1400 -220 0 0 0.25 0.25 {}
T {Output inverter} 1400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPRE W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=PREB}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 lab=RBL}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=VDD}
T {W 4.0: RBLR with four bitlines and the full trim load within 20 mV of VDD in 7 ns at ss} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MKEEP W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l6 lab=SO}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l7 lab=RBL}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l8 lab=VDD}
T {0.42/0.3: holds RBL against 15 leaking cells at ff and sf, off once SO rises} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MSN W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=SO}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l10 lab=RBL}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l12 lab=VSS}
T {0.8/0.15 against the 1.0/0.15 load pair: the ratio sets the trip; narrow, since the pair fights this nfet through SAE in a column whose RBL stays high} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MLD1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 20 10 0 1 {name=l15 lab=LOAD}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l16 lab=VDD}
T {load off in precharge, so no current outside a read} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MLD2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=LOAD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=SAEB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=SO}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}
T {load on while SAE is high; the replica ties SAE high} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPREP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=PREB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l23 lab=PRE}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MPREN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l25 lab=PRE}
C {devices/lab_pin.sym} -20 340 0 0 {name=l26 lab=PREB}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 340 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MSAEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l31 lab=SAEB}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=MSAEN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l33 lab=SAEB}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l36 lab=VSS}
T {W 1.5: SAEB falls as SAE passes 0.9 V at ss; wider loads the SAE driver} 760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -140 0 0 {name=MINP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l38 lab=SO}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l39 lab=INP}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -20 0 0 {name=MINP2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l41 lab=INP}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l42 lab=SAEB}
C {devices/lab_pin.sym} 720 10 0 1 {name=l43 lab=QN}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l44 lab=VDD}
T {series pfets wide: QN rises for a 0 as fast as it falls for a 1} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MINN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l45 lab=QN}
C {devices/lab_pin.sym} 680 100 0 0 {name=l46 lab=SO}
C {devices/lab_pin.sym} 720 130 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l48 lab=VSS}
T {no SAE device: SO is low outside SAE except after a read of 1} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -140 0 0 {name=MFBP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l51 lab=FBP}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -20 0 0 {name=MFBP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l53 lab=FBP}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l54 lab=SAE}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l55 lab=QN}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MFBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l57 lab=QN}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l58 lab=SAEB}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l59 lab=FBN}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MFBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l61 lab=FBN}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -440 0 0 {name=MOUTP W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l66 lab=QN}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l67 lab=Q}
C {devices/lab_pin.sym} 1420 -440 0 1 {name=l68 lab=VDD}
T {W 4.0: Q into a kit inverter and 20 fF at ss} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -320 0 0 {name=MOUTN W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l70 lab=QN}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l72 lab=VSS}
