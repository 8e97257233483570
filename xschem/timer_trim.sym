v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -20 40 60 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=RBLR dir=inout}
T {RBLR} -35 -12 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=TRIM[2:0] dir=in}
T {TRIM[2:0]} -35 8 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=VDD dir=inout}
T {VDD} 15 -12 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {VSS} 15 8 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 80 0 0 0.2 0.2 {}
