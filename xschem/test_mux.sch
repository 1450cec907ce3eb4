v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pin pull-downs} 0 -900 0 0 0.3 0.3 {}
T {About 95 kohm. An open pin reads low,
a driven pin draws under 20 uA} 300 -655 0 0 0.2 0.2 {}
T {R2 to R4 as R1} 760 -655 0 0 0.2 0.2 {}
T {Input detector to ATEST_A} 1300 -900 0 0 0.3 0.3 {}
T {Twice the NMOS width for an even
on-resistance} 1840 -725 0 0 0.2 0.2 {}
T {Under 2 kohm with the PMOS, negligible
against the 10 Mohm meter} 1840 -425 0 0 0.2 0.2 {}
T {Bias replica to ATEST_A} 760 -300 0 0 0.3 0.3 {}
T {Matches M2} 1840 -225 0 0 0.2 0.2 {}
T {Drops under 0.1 V at 50 uA, so the replica
source stays saturated at 0.9 V} 1840 75 0 0 0.2 0.2 {}
T {Sinks the replica outside bias mode,
so IREP never floats up to VDD} 1060 25 0 0 0.2 0.2 {}
T {Output detector to ATEST_B} 1300 240 0 0 0.3 0.3 {}
T {Matches M2} 1840 355 0 0 0.2 0.2 {}
T {Matches M1, so both detectors see
the same switch} 1840 655 0 0 0.2 0.2 {}
N 0 -700 200 -700 {lab=TEST_EN}
N 200 -700 200 -670 {lab=TEST_EN}
N 0 -740 700 -740 {lab=TEST_SEL}
N 700 -740 700 -670 {lab=TEST_SEL}
N 200 -610 200 -540 {lab=VSS}
N 140 -640 180 -640 {lab=VSS}
N 140 -640 140 -540 {lab=VSS}
N 700 -610 700 -540 {lab=VSS}
N 640 -640 680 -640 {lab=VSS}
N 640 -640 640 -540 {lab=VSS}
N 0 -540 140 -540 {lab=VSS}
N 140 -540 200 -540 {lab=VSS}
N 200 -540 640 -540 {lab=VSS}
N 640 -540 700 -540 {lab=VSS}
N 1400 -550 1570 -550 {lab=DETIN}
N 1570 -680 1570 -550 {lab=DETIN}
N 1570 -550 1570 -420 {lab=DETIN}
N 1630 -680 1630 -550 {lab=ATEST_A}
N 1630 -550 1630 -420 {lab=ATEST_A}
N 1630 -550 1800 -550 {lab=ATEST_A}
N 1800 -550 2000 -550 {lab=ATEST_A}
N 1800 -550 1800 -50 {lab=ATEST_A}
N 1400 -760 1600 -760 {lab=MUX_DET_B}
N 1600 -760 1600 -720 {lab=MUX_DET_B}
N 1600 -380 1600 -340 {lab=MUX_DET}
N 1400 -340 1600 -340 {lab=MUX_DET}
N 1600 -680 1600 -650 {lab=VDD}
N 1600 -450 1600 -420 {lab=VSS}
N 760 -50 920 -50 {lab=IREP}
N 920 -50 1570 -50 {lab=IREP}
N 920 -50 920 20 {lab=IREP}
N 1570 -180 1570 -50 {lab=IREP}
N 1570 -50 1570 80 {lab=IREP}
N 1630 -180 1630 -50 {lab=ATEST_A}
N 1630 -50 1630 80 {lab=ATEST_A}
N 1630 -50 1800 -50 {lab=ATEST_A}
N 1400 -260 1600 -260 {lab=MUX_BIAS_B}
N 1600 -260 1600 -220 {lab=MUX_BIAS_B}
N 1600 120 1600 160 {lab=MUX_BIAS}
N 1400 160 1600 160 {lab=MUX_BIAS}
N 1600 -180 1600 -150 {lab=VDD}
N 1600 50 1600 80 {lab=VSS}
N 800 50 880 50 {lab=MUX_BIAS_B}
N 920 80 920 150 {lab=VSS}
N 920 50 1040 50 {lab=VSS}
N 1040 50 1040 150 {lab=VSS}
N 800 150 920 150 {lab=VSS}
N 920 150 1040 150 {lab=VSS}
N 1400 530 1570 530 {lab=DETOUT}
N 1570 400 1570 530 {lab=DETOUT}
N 1570 530 1570 660 {lab=DETOUT}
N 1630 400 1630 530 {lab=ATEST_B}
N 1630 530 1630 660 {lab=ATEST_B}
N 1630 530 2000 530 {lab=ATEST_B}
N 1400 320 1600 320 {lab=MUX_DET_B}
N 1600 320 1600 360 {lab=MUX_DET_B}
N 1600 700 1600 740 {lab=MUX_DET}
N 1400 740 1600 740 {lab=MUX_DET}
N 1600 400 1600 430 {lab=VDD}
N 1600 630 1600 660 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -640 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -640 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 3 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 3 1 {name=M2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 680 3 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 380 3 1 {name=M4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 3 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 3 1 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -650 3 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 1600 -450 3 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1600 -150 3 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 1600 50 3 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 800 50 0 0 {name=l5 lab=MUX_BIAS_B}
C {devices/lab_pin.sym} 800 150 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l7 lab=MUX_DET_B}
C {devices/lab_pin.sym} 1400 740 0 0 {name=l8 lab=MUX_DET}
C {devices/lab_pin.sym} 1600 430 3 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1600 630 3 1 {name=l10 lab=VSS}
C {devices/iopin.sym} 0 -820 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -540 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -700 0 0 {name=p3 lab=TEST_EN}
C {devices/ipin.sym} 0 -740 0 0 {name=p4 lab=TEST_SEL}
C {devices/ipin.sym} 1400 -550 0 0 {name=p5 lab=DETIN}
C {devices/ipin.sym} 1400 530 0 0 {name=p6 lab=DETOUT}
C {devices/ipin.sym} 760 -50 0 0 {name=p7 lab=IREP}
C {devices/ipin.sym} 1400 -340 0 0 {name=p8 lab=MUX_DET}
C {devices/ipin.sym} 1400 -760 0 0 {name=p9 lab=MUX_DET_B}
C {devices/ipin.sym} 1400 160 0 0 {name=p10 lab=MUX_BIAS}
C {devices/ipin.sym} 1400 -260 0 0 {name=p11 lab=MUX_BIAS_B}
C {devices/iopin.sym} 2000 -550 0 0 {name=p12 lab=ATEST_A}
C {devices/iopin.sym} 2000 530 0 0 {name=p13 lab=ATEST_B}
N 0 -780 1000 -780 {lab=PD}
N 1000 -780 1000 -670 {lab=PD}
N 1000 -610 1000 -540 {lab=VSS}
N 940 -640 980 -640 {lab=VSS}
N 940 -640 940 -540 {lab=VSS}
N 0 -860 1150 -860 {lab=GAIN_LO}
N 1150 -860 1150 -670 {lab=GAIN_LO}
N 1150 -610 1150 -540 {lab=VSS}
N 1090 -640 1130 -640 {lab=VSS}
N 1090 -640 1090 -540 {lab=VSS}
N 700 -540 940 -540 {lab=VSS}
N 940 -540 1000 -540 {lab=VSS}
N 1000 -540 1090 -540 {lab=VSS}
N 1090 -540 1150 -540 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -640 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1150 -640 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/ipin.sym} 0 -780 0 0 {name=p14 lab=PD}
C {devices/ipin.sym} 0 -860 0 0 {name=p15 lab=GAIN_LO}
