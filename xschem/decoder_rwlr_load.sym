v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -20 40 40 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=RWLR dir=inout}
T {RWLR} 5 -8 0 0 0.15 0.15 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {VSS} 5 12 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 50 0 0 0.2 0.2 {}
