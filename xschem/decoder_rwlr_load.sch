v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder_rwlr_load.sch : RWLR load, eight read gates and wire
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -250 -420 0 0 {name=p1 lab=RWLR}
C {devices/iopin.sym} -250 -390 0 0 {name=p2 lab=VSS}
T {RWLR reaches eight replica read stacks. These gates add the other eight read gates of a row and its wire.} -400 -640 0 0 0.2 0.2 {}
T {read-device gates} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MG W=0.79 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=RWLR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W 0.79 L 0.30, mult 8: the rest of a row} 60 -50 0 0 0.2 0.2 {}
T {wire} -60 100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MW W=3.0 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l7 lab=RWLR}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {3.0/0.8, about 20 fF: 100 um of row wire} 60 170 0 0 0.2 0.2 {}
