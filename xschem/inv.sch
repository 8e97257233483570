v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
inv.sch : inverter, sizes set by the instance
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=A}
C {devices/opin.sym} -250 -390 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -250 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -250 -330 0 0 {name=p4 lab=VSS}
T {WP, WN and NF are instance parameters, default 0.84, 0.42 and one finger.} -400 -640 0 0 0.2 0.2 {}
T {inverter} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=WP L=0.15 nf=NF mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MN W=WN L=0.15 nf=NF mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
