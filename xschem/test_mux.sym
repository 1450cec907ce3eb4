v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 7 0 -160 0 -140 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 7 0 140 0 160 {}
T {VSS} 5 120 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=TEST_EN dir=in}
L 7 -140 -120 -120 -120 {}
T {TEST_EN} -115 -127 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=TEST_SEL dir=in}
L 7 -140 -100 -120 -100 {}
T {TEST_SEL} -115 -107 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PD dir=in}
L 7 -140 -80 -120 -80 {}
T {PD} -115 -87 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=GAIN_LO dir=in}
L 7 -140 -20 -120 -20 {}
T {GAIN_LO} -115 -27 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=DETIN dir=in}
L 7 -140 -60 -120 -60 {}
T {DETIN} -115 -67 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=DETOUT dir=in}
L 7 -140 -40 -120 -40 {}
T {DETOUT} -115 -47 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IREP dir=in}
L 7 -140 0 -120 0 {}
T {IREP} -115 -7 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=MUX_DET dir=in}
L 7 -140 40 -120 40 {}
T {MUX_DET} -115 33 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=MUX_DET_B dir=in}
L 7 -140 60 -120 60 {}
T {MUX_DET_B} -115 53 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=MUX_BIAS dir=in}
L 7 -140 100 -120 100 {}
T {MUX_BIAS} -115 93 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=MUX_BIAS_B dir=in}
L 7 -140 120 -120 120 {}
T {MUX_BIAS_B} -115 113 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=ATEST_A dir=inout}
L 7 120 -40 140 -40 {}
T {ATEST_A} 115 -47 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ATEST_B dir=inout}
L 7 120 40 140 40 {}
T {ATEST_B} 115 33 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -40 10 0 0 0.25 0.25 {}
