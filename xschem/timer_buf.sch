v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer_buf.sch : enable buffer for long lines} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {first stage small: light load on the logic} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {minimum} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l10 lab=Y}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {W 2: the 16 line inputs of the write delay steps, about 20 fF, at a fan-out of about four} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 320 130 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
T {half the pfet} 360 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=A}
C {devices/opin.sym} -600 -560 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=VSS}
