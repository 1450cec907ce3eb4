v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 120 -70 120 70 {}
L 4 120 70 -120 70 {}
L 4 -120 70 -120 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 7 0 -90 0 -70 {}
T {VDD} 5 -65 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 7 0 90 0 70 {}
T {VSS} 5 50 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=XN dir=inout}
L 7 -140 -40 -120 -40 {}
T {XN} -115 -47 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=Y dir=inout}
L 7 -140 -20 -120 -20 {}
T {Y} -115 -27 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=RFOUT dir=inout}
L 7 140 -40 120 -40 {}
T {RFOUT} 115 -47 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBC dir=in}
L 7 -140 0 -120 0 {}
T {VBC} -115 -7 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBP dir=in}
L 7 -140 20 -120 20 {}
T {VBP} -115 13 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VBF dir=in}
L 7 -140 40 -120 40 {}
T {VBF} -115 33 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=N2 dir=inout}
L 7 140 20 120 20 {}
T {N2} 115 13 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=YF dir=inout}
L 7 140 40 120 40 {}
T {YF} 115 33 0 1 0.2 0.2 {}
T {@symname} -100 -10 0 0 0.3 0.3 {}
T {@name} -100 15 0 0 0.25 0.25 {}
