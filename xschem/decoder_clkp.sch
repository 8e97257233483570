v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder_clkp.sch : internal clock driver
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=A}
C {devices/opin.sym} -250 -390 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -250 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -250 -330 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=36.0 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 36: CLKI rises into about 110 fF at ss} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MN W=12.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {W 12: one third of the pfet} 400 -50 0 0 0.2 0.2 {}
