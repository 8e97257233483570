v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer_inv.sch : timer logic inverter} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {W 0.84: twice the NMOS for hole mobility} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {minimum} 60 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=A}
C {devices/opin.sym} -600 -560 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=VSS}
