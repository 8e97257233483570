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
T {Plate drivers, sized with their units} 340 120 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l302 lab=TRIM[0]}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l303 lab=trim_b[0]}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l304 lab=VDD}
T {each unit drains its channel charge through its own share of the plate driver, so the steps stay equal} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l305 lab=trim_b[0]}
C {devices/lab_pin.sym} 380 60 0 0 {name=l306 lab=TRIM[0]}
C {devices/lab_pin.sym} 420 90 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MP1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l310 lab=TRIM[1]}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l311 lab=trim_b[1]}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l313 lab=trim_b[1]}
C {devices/lab_pin.sym} 680 60 0 0 {name=l314 lab=TRIM[1]}
C {devices/lab_pin.sym} 720 90 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 720 60 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP2 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l318 lab=TRIM[2]}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l319 lab=trim_b[2]}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l321 lab=trim_b[2]}
C {devices/lab_pin.sym} 980 60 0 0 {name=l322 lab=TRIM[2]}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l324 lab=VSS}
