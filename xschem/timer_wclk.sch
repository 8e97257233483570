v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer_wclk.sch : clock gate of the write-data registers} -400 -700 0 0 0.4 0.4 {}
T {GCK follows CK only in a cycle whose EN was high before CK rose, so the sixteen data} -400 -660 0 0 0.2 0.2 {}
T {registers of the write drivers stay still in reads. EN is held by a latch that is} -400 -640 0 0 0.2 0.2 {}
T {written by nfets while CK is low, so GCK has no glitch.} -400 -620 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -520 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -600 -480 0 0 {name=p3 lab=GCK}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -400 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 0.84: one tail gate} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=enb}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=VDD}
T {complement for the second write stack} 720 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=enb}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNMT W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=mt}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 240 0 0 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=VSS}
T {W 1.26: shared tail, open while CK is low} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 240 0 0 {name=MNMW1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 210 0 1 {name=l21 lab=mb}
C {devices/lab_pin.sym} 360 270 0 1 {name=l22 lab=mt}
C {devices/lab_pin.sym} 320 240 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} 360 240 0 1 {name=l24 lab=VSS}
T {W 1.26: beats a minimum pfet at ff} 380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 240 0 0 {name=MNMW0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 1 {name=l25 lab=m}
C {devices/lab_pin.sym} 700 270 0 1 {name=l26 lab=mt}
C {devices/lab_pin.sym} 660 240 0 0 {name=l27 lab=enb}
C {devices/lab_pin.sym} 700 240 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 240 0 0 {name=MPM1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l30 lab=m}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l31 lab=mb}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l32 lab=VDD}
T {minimum: restoring only} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 lab=m}
C {devices/lab_pin.sym} 20 510 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 480 0 0 {name=l35 lab=mb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 480 0 0 {name=MPM2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 450 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 360 510 0 1 {name=l38 lab=mb}
C {devices/lab_pin.sym} 320 480 0 0 {name=l39 lab=m}
C {devices/lab_pin.sym} 360 480 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 480 0 0 {name=MNM2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 450 0 1 {name=l41 lab=mb}
C {devices/lab_pin.sym} 700 510 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 660 480 0 0 {name=l43 lab=m}
C {devices/lab_pin.sym} 700 480 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 480 0 0 {name=MPNA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l46 lab=gckb}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l47 lab=CK}
C {devices/lab_pin.sym} 1040 480 0 1 {name=l48 lab=VDD}
T {NAND of CK and the held EN} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPNB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 750 0 1 {name=l50 lab=gckb}
C {devices/lab_pin.sym} -20 720 0 0 {name=l51 lab=m}
C {devices/lab_pin.sym} 20 720 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 720 0 0 {name=MNNA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 690 0 1 {name=l53 lab=gckb}
C {devices/lab_pin.sym} 360 750 0 1 {name=l54 lab=nn}
C {devices/lab_pin.sym} 320 720 0 0 {name=l55 lab=CK}
C {devices/lab_pin.sym} 360 720 0 1 {name=l56 lab=VSS}
T {W 1.5: two in series, the GCK rise} 380 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 720 0 0 {name=MNNB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 690 0 1 {name=l57 lab=nn}
C {devices/lab_pin.sym} 700 750 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 660 720 0 0 {name=l59 lab=m}
C {devices/lab_pin.sym} 700 720 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 720 0 0 {name=MPG W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l62 lab=GCK}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l63 lab=gckb}
C {devices/lab_pin.sym} 1040 720 0 1 {name=l64 lab=VDD}
T {W 4.0: 16 register clock inputs and wire, about 50 fF, at ss} 1060 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNG W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l65 lab=GCK}
C {devices/lab_pin.sym} 20 990 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -20 960 0 0 {name=l67 lab=gckb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l68 lab=VSS}
