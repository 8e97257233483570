v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -20 40 80 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
T {A} -35 -8 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
T {B} -35 12 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=C dir=in}
T {C} -35 32 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=D dir=in}
T {D} -35 52 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 5 -8 0 0 0.15 0.15 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=VDD dir=inout}
T {VDD} 5 12 0 0 0.15 0.15 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {VSS} 5 32 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 90 0 0 0.2 0.2 {}
