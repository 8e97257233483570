v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================} -400 -760 0 0 0.3 0.3 {}
T {timer_trim.sch : binary-weighted trim load on RBLR} -400 -730 0 0 0.3 0.3 {}
T {=============================================} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=RBLR}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=TRIM[2:0]}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=VSS}
C {timer_inv.sym} 400 200 0 0 {name=xtrimb[2:0]}
C {devices/lab_pin.sym} 340 200 0 0 {name=l80 lab=TRIM[2:0]}
C {devices/lab_pin.sym} 460 200 0 1 {name=l81 lab=trim_b[2:0]}
C {devices/lab_pin.sym} 460 220 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 460 240 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MS0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l84 lab=RBLR}
C {devices/lab_pin.sym} 720 230 0 1 {name=l85 lab=trim_n0}
C {devices/lab_pin.sym} 680 200 0 0 {name=l86 lab=trim_b[0]}
C {devices/lab_pin.sym} 720 200 0 1 {name=l87 lab=VDD}
T {switch R x C_unit under 0.2 ns} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MS1 W=3.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l88 lab=RBLR}
C {devices/lab_pin.sym} 920 230 0 1 {name=l89 lab=trim_n1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l90 lab=trim_b[1]}
C {devices/lab_pin.sym} 920 200 0 1 {name=l91 lab=VDD}
T {two units} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MS2 W=6.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l92 lab=RBLR}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l93 lab=trim_n2}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l94 lab=trim_b[2]}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l95 lab=VDD}
T {four units} 1160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MH0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l97 lab=trim_n0}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l98 lab=TRIM[0]}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l99 lab=VDD}
T {holds an unused unit at VDD, so no node floats} 760 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MH1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l101 lab=trim_n1}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l102 lab=TRIM[1]}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1300 0 0 {name=MH2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l105 lab=trim_n2}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l106 lab=TRIM[2]}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MC0 W=4.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 720 430 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 680 400 0 0 {name=l110 lab=trim_n0}
C {devices/lab_pin.sym} 720 400 0 1 {name=l111 lab=VSS}
T {unit load: one trim step} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MC1 W=8.0 L=1.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 920 430 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l114 lab=trim_n1}
C {devices/lab_pin.sym} 920 400 0 1 {name=l115 lab=VSS}
T {two units} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MC2 W=16.0 L=1.0 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l118 lab=trim_n2}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l119 lab=VSS}
T {four units} 1160 390 0 0 0.2 0.2 {}
