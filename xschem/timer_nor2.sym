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
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
T {A} -37 -8 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
T {B} -37 12 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 37 -8 0 1 0.15 0.15 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=VDD dir=inout}
T {VDD} 37 12 0 1 0.15 0.15 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {VSS} 37 32 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 80 0 0 0.2 0.2 {}
