v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {=============================================} -100 -140 0 0 0.15 0.15 {}
T {rbl_sense.sym : read column sense symbol} -100 -125 0 0 0.15 0.15 {}
T {=============================================} -100 -110 0 0 0.15 0.15 {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RBL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PREB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SAE dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=Q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {RBL} -55 -67 0 0 0.2 0.2 {}
T {PREB} -55 -27 0 0 0.2 0.2 {}
T {SAE} -55 13 0 0 0.2 0.2 {}
T {Q} 55 -67 0 1 0.2 0.2 {}
T {VDD} 55 -27 0 1 0.2 0.2 {}
T {VSS} 55 13 0 1 0.2 0.2 {}
T {@symname} -40 50 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
