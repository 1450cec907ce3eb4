v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 -80 0 -60 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 80 0 60 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=INB dir=inout}
L 7 -140 -30 -120 -30 {}
T {INB} -115 -37 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IPB dir=inout}
L 7 -140 0 -120 0 {}
T {IPB} -115 -7 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VBC dir=in}
L 7 -140 30 -120 30 {}
T {VBC} -115 23 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VBP dir=out}
L 7 140 20 120 20 {}
T {VBP} 115 13 0 1 0.2 0.2 {}
T {@symname} -100 -10 0 0 0.3 0.3 {}
T {@name} -100 15 0 0 0.25 0.25 {}
