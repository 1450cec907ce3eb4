v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 90 {}
L 4 120 90 -120 90 {}
L 4 -120 90 -120 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 7 0 -110 0 -90 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 7 0 110 0 90 {}
T {VSS} 5 70 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=INB dir=out}
L 7 140 -50 120 -50 {}
T {INB} 115 -57 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=VBC dir=out}
L 7 140 -30 120 -30 {}
T {VBC} 115 -37 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=IPB dir=inout}
L 7 140 -10 120 -10 {}
T {IPB} 115 -17 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VBF dir=out}
L 7 140 10 120 10 {}
T {VBF} 115 3 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=IREP dir=out}
L 7 140 30 120 30 {}
T {IREP} 115 23 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=IDET dir=out}
L 7 140 50 120 50 {}
T {IDET} 115 43 0 1 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=BIAS_OFF dir=in}
L 7 -140 -50 -120 -50 {}
T {BIAS_OFF} -115 -57 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=BIAS_OFF_B dir=in}
L 7 -140 -30 -120 -30 {}
T {BIAS_OFF_B} -115 -37 0 0 0.2 0.2 {}
T {@symname} -100 -10 0 0 0.3 0.3 {}
T {@name} -100 15 0 0 0.25 0.25 {}
