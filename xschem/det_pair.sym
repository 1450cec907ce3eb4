v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFX dir=in}
L 4 -80 -20 -60 -20 {}
T {RFX} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RFO dir=in}
L 4 -80 0 -60 0 {}
T {RFO} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IDET dir=in}
L 4 -80 20 -60 20 {}
T {IDET} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in}
L 4 -80 40 -60 40 {}
T {EN} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN_B dir=in}
L 4 -80 60 -60 60 {}
T {EN_B} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=DETIN dir=out}
L 4 60 -20 80 -20 {}
T {DETIN} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=DETOUT dir=out}
L 4 60 0 80 0 {}
T {DETOUT} 55 -6 0 1 0.2 0.2 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.2 0.2 {}
