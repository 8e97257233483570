v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header.sch : VDD and VRET headers, break-before-make drivers, READY} 0 -1300 0 0 0.4 0.4 {}
T {=======================================================================} 0 -1330 0 0 0.4 0.4 {}
T {=======================================================================} 0 -1270 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -1200 0 0 {name=p1 lab=SLEEP}
C {devices/opin.sym} 0 -1160 0 0 {name=p2 lab=READY}
C {devices/opin.sym} 0 -1140 0 0 {name=p8 lab=SLEEPI}
C {devices/iopin.sym} 0 -1120 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} 0 -1080 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -1040 0 0 {name=p5 lab=VDDM}
C {devices/iopin.sym} 0 -1000 0 0 {name=p6 lab=VRET}
C {devices/iopin.sym} 0 -960 0 0 {name=p7 lab=VSS}
T {Headers} 440 -1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1100 0 0 {name=MHDD W=128 L=0.18 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1130 0 1 {name=l1 lab=VDDM}
C {devices/lab_pin.sym} 520 -1070 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 480 -1100 0 0 {name=l3 lab=GD}
C {devices/lab_pin.sym} 520 -1100 0 1 {name=l4 lab=VDDM}
T {L 0.18: DIBL 34 mV/V vs 91 at 0.15, off-leakage at ff 70 C; W 128: 300 uA at 50 mV drop, ss 0 C (IC 0.29)} 590 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -940 0 0 {name=MHRT W=7.6 L=0.18 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l5 lab=VRET}
C {devices/lab_pin.sym} 520 -910 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 480 -940 0 0 {name=l7 lab=GR}
C {devices/lab_pin.sym} 520 -940 0 1 {name=l8 lab=VDDA}
T {W 7.6: 300 nA at phiT/4 drop with 0.7 V drive at sf 70 C (IC 0.06); well on VDDA} 590 -950 0 0 0.2 0.2 {}
T {Sleep inverter and gate sensing} 1140 -1230 0 0 0.3 0.3 {}
T {SLEEP for the periphery} 1140 -1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1420 0 0 {name=MPSI W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1450 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 1220 -1390 0 1 {name=l171 lab=SLEEPI}
C {devices/lab_pin.sym} 1180 -1420 0 0 {name=l172 lab=SLEEPB}
C {devices/lab_pin.sym} 1220 -1420 0 1 {name=l173 lab=VDD}
T {drives 16 write drivers, decoder and timer, about 60 fF, so the pin stays light} 1290 -1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1300 0 0 {name=MNSI W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1330 0 1 {name=l174 lab=SLEEPI}
C {devices/lab_pin.sym} 1220 -1270 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1180 -1300 0 0 {name=l176 lab=SLEEPB}
C {devices/lab_pin.sym} 1220 -1300 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1100 0 0 {name=MPS W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1220 -1070 0 1 {name=l10 lab=SLEEPB}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l11 lab=SLEEP}
C {devices/lab_pin.sym} 1220 -1100 0 1 {name=l12 lab=VDD}
T {SLEEPB inverter, W 2.0 to drive the SLEEPI stage} 1290 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -940 0 0 {name=MNS W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l13 lab=SLEEPB}
C {devices/lab_pin.sym} 1220 -910 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1180 -940 0 0 {name=l15 lab=SLEEP}
C {devices/lab_pin.sym} 1220 -940 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -780 0 0 {name=MPGRB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l18 lab=GRB}
C {devices/lab_pin.sym} 1180 -780 0 0 {name=l19 lab=GR}
C {devices/lab_pin.sym} 1220 -780 0 1 {name=l20 lab=VDD}
T {trip near VDD: GR seen high only when the VRET header is off} 1290 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -620 0 0 {name=MNGRB W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l21 lab=GRB}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=l23 lab=GR}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l24 lab=VSS}
T {L 1.0: weak pull-down raises the trip} 1290 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -460 0 0 {name=MPGDB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l26 lab=GDB}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l27 lab=GD}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l28 lab=VDD}
T {trip near VDD: GD seen high only when the VDD header is off} 1290 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MNGDB W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l29 lab=GDB}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l31 lab=GD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l32 lab=VSS}
T {L 1.0: weak pull-down raises the trip} 1290 -310 0 0 0.2 0.2 {}
T {VDD header driver} 1840 -1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1100 0 0 {name=MPND1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1920 -1070 0 1 {name=l34 lab=ND1}
C {devices/lab_pin.sym} 1880 -1100 0 0 {name=l35 lab=SLEEP}
C {devices/lab_pin.sym} 1920 -1100 0 1 {name=l36 lab=VDD}
T {NOR(SLEEP, GRB): VDD header on only after the VRET header is off} 1990 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -940 0 0 {name=MPND2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -970 0 1 {name=l37 lab=ND1}
C {devices/lab_pin.sym} 1920 -910 0 1 {name=l38 lab=NDO}
C {devices/lab_pin.sym} 1880 -940 0 0 {name=l39 lab=GRB}
C {devices/lab_pin.sym} 1920 -940 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -780 0 0 {name=MNND1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -810 0 1 {name=l41 lab=NDO}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1880 -780 0 0 {name=l43 lab=SLEEP}
C {devices/lab_pin.sym} 1920 -780 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -620 0 0 {name=MNND2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l45 lab=NDO}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l47 lab=GRB}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -460 0 0 {name=MPGD W=6.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -490 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l50 lab=GD}
C {devices/lab_pin.sym} 1880 -460 0 0 {name=l51 lab=NDO}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l52 lab=VDD}
T {drives the 128 um header gate, about 0.3 pF} 1990 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MNGD W=3.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l53 lab=GD}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l55 lab=NDO}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l56 lab=VSS}
T {VRET header driver} 2540 -1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1100 0 0 {name=MPNR1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1130 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2620 -1070 0 1 {name=l58 lab=NR1}
C {devices/lab_pin.sym} 2580 -1100 0 0 {name=l59 lab=SLEEPB}
C {devices/lab_pin.sym} 2620 -1100 0 1 {name=l60 lab=VDD}
T {NOR(SLEEPB, GDB): VRET header on only after the VDD header is off} 2690 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -940 0 0 {name=MPNR2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -970 0 1 {name=l61 lab=NR1}
C {devices/lab_pin.sym} 2620 -910 0 1 {name=l62 lab=NRO}
C {devices/lab_pin.sym} 2580 -940 0 0 {name=l63 lab=GDB}
C {devices/lab_pin.sym} 2620 -940 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -780 0 0 {name=MNNR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -810 0 1 {name=l65 lab=NRO}
C {devices/lab_pin.sym} 2620 -750 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2580 -780 0 0 {name=l67 lab=SLEEPB}
C {devices/lab_pin.sym} 2620 -780 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -620 0 0 {name=MNNR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -650 0 1 {name=l69 lab=NRO}
C {devices/lab_pin.sym} 2620 -590 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2580 -620 0 0 {name=l71 lab=GDB}
C {devices/lab_pin.sym} 2620 -620 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -460 0 0 {name=MPGR W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -490 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l74 lab=GR}
C {devices/lab_pin.sym} 2580 -460 0 0 {name=l75 lab=NRO}
C {devices/lab_pin.sym} 2620 -460 0 1 {name=l76 lab=VDD}
T {gate at VDD keeps the VRET header off with VDDA at VDD} 2690 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MNGR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l77 lab=GR}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l79 lab=NRO}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l80 lab=VSS}
T {VDDA ramp replica} 3240 -1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1800 0 0 {name=MPRH W=4.0 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1830 0 1 {name=l150 lab=VDDM}
C {devices/lab_pin.sym} 3320 -1770 0 1 {name=l151 lab=RV}
C {devices/lab_pin.sym} 3280 -1800 0 0 {name=l152 lab=GD}
C {devices/lab_pin.sym} 3320 -1800 0 1 {name=l153 lab=VDDM}
T {1/32 of the VDD header, same L and gate: tracks its drive} 3390 -1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -1640 0 0 {name=CRV model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -1670 0 1 {name=l154 lab=RV}
C {devices/lab_pin.sym} 3300 -1610 0 1 {name=l155 lab=VSS}
T {about 270 fF: 2 pF of VDDA over 32, times 4, ramped from 0 V not from VRET} 3390 -1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1500 0 0 {name=MNRV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1530 0 1 {name=l156 lab=RV}
C {devices/lab_pin.sym} 3320 -1470 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 3280 -1500 0 0 {name=l158 lab=SLEEP}
C {devices/lab_pin.sym} 3320 -1500 0 1 {name=l159 lab=VSS}
T {empties the replica in sleep} 3390 -1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1360 0 0 {name=MPRV W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1390 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 3320 -1330 0 1 {name=l161 lab=RVB}
C {devices/lab_pin.sym} 3280 -1360 0 0 {name=l162 lab=RV}
C {devices/lab_pin.sym} 3320 -1360 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1240 0 0 {name=MNRV2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1270 0 1 {name=l164 lab=RVB}
C {devices/lab_pin.sym} 3320 -1210 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 3280 -1240 0 0 {name=l166 lab=RV}
C {devices/lab_pin.sym} 3320 -1240 0 1 {name=l167 lab=VSS}
T {L 0.5: the nfet decides, past half of the replica ramp} 3390 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -620 0 0 {name=MPRD1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -650 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 3320 -590 0 1 {name=l94 lab=RD1}
C {devices/lab_pin.sym} 3280 -620 0 0 {name=l95 lab=SLEEP}
C {devices/lab_pin.sym} 3320 -620 0 1 {name=l96 lab=VDD}
T {NOR(SLEEP, RVB)} 3390 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -460 0 0 {name=MPRD2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -490 0 1 {name=l97 lab=RD1}
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l98 lab=RDO}
C {devices/lab_pin.sym} 3280 -460 0 0 {name=l99 lab=RVB}
C {devices/lab_pin.sym} 3320 -460 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -140 0 0 {name=MNRD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l105 lab=RDO}
C {devices/lab_pin.sym} 3320 -110 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 3280 -140 0 0 {name=l107 lab=SLEEP}
C {devices/lab_pin.sym} 3320 -140 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 20 0 0 {name=MNRD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -10 0 1 {name=l109 lab=RDO}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 3280 20 0 0 {name=l111 lab=RVB}
C {devices/lab_pin.sym} 3320 20 0 1 {name=l112 lab=VSS}
T {READY delay and driver} 3940 -1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -1100 0 0 {name=MPRB1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -1130 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 4020 -1070 0 1 {name=l118 lab=RB1}
C {devices/lab_pin.sym} 3980 -1100 0 0 {name=l119 lab=RDO}
C {devices/lab_pin.sym} 4020 -1100 0 1 {name=l120 lab=VDD}
T {covers the VDDA ramp: slow rising edges on long devices} 4090 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -940 0 0 {name=MNRB1 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -970 0 1 {name=l121 lab=RB1}
C {devices/lab_pin.sym} 4020 -910 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 3980 -940 0 0 {name=l123 lab=RDO}
C {devices/lab_pin.sym} 4020 -940 0 1 {name=l124 lab=VSS}
T {L 0.6: slows the rising edge of READY} 4090 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -780 0 0 {name=MPRB2 W=1.0 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -810 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 4020 -750 0 1 {name=l126 lab=RB2}
C {devices/lab_pin.sym} 3980 -780 0 0 {name=l127 lab=RB1}
C {devices/lab_pin.sym} 4020 -780 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -620 0 0 {name=MNRB2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -650 0 1 {name=l129 lab=RB2}
C {devices/lab_pin.sym} 4020 -590 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 3980 -620 0 0 {name=l131 lab=RB1}
C {devices/lab_pin.sym} 4020 -620 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -460 0 0 {name=MPRB3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -490 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l134 lab=RB3}
C {devices/lab_pin.sym} 3980 -460 0 0 {name=l135 lab=RB2}
C {devices/lab_pin.sym} 4020 -460 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -300 0 0 {name=MNRB3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -330 0 1 {name=l137 lab=RB3}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l139 lab=RB2}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -140 0 0 {name=MPRY W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l142 lab=READY}
C {devices/lab_pin.sym} 3980 -140 0 0 {name=l143 lab=RB3}
C {devices/lab_pin.sym} 4020 -140 0 1 {name=l144 lab=VDD}
T {READY output driver} 4090 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 20 0 0 {name=MNRY W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -10 0 1 {name=l145 lab=READY}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 3980 20 0 0 {name=l147 lab=RB3}
C {devices/lab_pin.sym} 4020 20 0 1 {name=l148 lab=VSS}
