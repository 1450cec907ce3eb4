v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 120 40 -120 40 {}
L 4 -120 40 -120 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 7 0 -60 0 -40 {}
T {VDD} 5 -35 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 7 0 60 0 40 {}
T {VSS} 5 20 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=X dir=inout}
L 7 -140 -10 -120 -10 {}
T {X} -115 -17 0 0 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=XN dir=inout}
L 7 140 -10 120 -10 {}
T {XN} 115 -17 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=Y dir=inout}
L 7 140 10 120 10 {}
T {Y} 115 3 0 1 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VBN dir=in}
L 7 -140 10 -120 10 {}
T {VBN} -115 3 0 0 0.2 0.2 {}
T {@symname} -100 -10 0 0 0.3 0.3 {}
T {@name} -100 15 0 0 0.25 0.25 {}
