v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================} -400 -760 0 0 0.3 0.3 {}
T {timer_trim.sch : binary-weighted MOS load on RBLR} -400 -730 0 0 0.3 0.3 {}
T {=============================================} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=RBLR}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=TRIM[2:0]}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=VSS}
T {Plate drivers} 340 120 0 0 0.25 0.25 {}
C {timer_inv.sym} 400 200 0 0 {name=xtrimb[2:0]}
C {devices/lab_pin.sym} 340 200 0 0 {name=l80 lab=TRIM[2:0]}
C {devices/lab_pin.sym} 460 200 0 1 {name=l81 lab=trim_b[2:0]}
C {devices/lab_pin.sym} 460 220 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 460 240 0 1 {name=l83 lab=VSS}
T {Units, gate on RBLR, source and drain on the plate} 700 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MC0 W=1.5 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l84 lab=trim_b[0]}
C {devices/lab_pin.sym} 680 400 0 0 {name=l85 lab=RBLR}
C {devices/lab_pin.sym} 720 430 0 1 {name=l86 lab=trim_b[0]}
C {devices/lab_pin.sym} 720 400 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MC1 W=3 L=0.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l88 lab=trim_b[1]}
C {devices/lab_pin.sym} 880 400 0 0 {name=l89 lab=RBLR}
C {devices/lab_pin.sym} 920 430 0 1 {name=l90 lab=trim_b[1]}
C {devices/lab_pin.sym} 920 400 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MC2 W=6 L=0.6 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l92 lab=trim_b[2]}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l93 lab=RBLR}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l94 lab=trim_b[2]}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l95 lab=VSS}
T {plate low: inverted channel loads RBLR down to the trip; plate at VDD: no channel, small residual load} 700 500 0 0 0.2 0.2 {}
T {unit 1.5/0.6: 2 to 7 ps a step, about 1 % of the replica discharge, too small for the present SAE path} 760 380 0 0 0.2 0.2 {}
T {two units} 960 380 0 0 0.2 0.2 {}
T {four units} 1160 380 0 0 0.2 0.2 {}
