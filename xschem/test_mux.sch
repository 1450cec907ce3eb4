v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pin pull-downs} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -180 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l1 lab=TEST_EN}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l3 lab=VSS}
T {about 95 kohm: an open pin reads low, a driven pin draws under 20 uA} 30 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l4 lab=TEST_SEL}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=VSS}
T {same as R1} 30 -80 0 0 0.2 0.2 {}
T {Input detector to ATEST_A} 400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -180 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l7 lab=DETIN}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l8 lab=MUX_DET}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l9 lab=ATEST_A}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l10 lab=VSS}
T {under 2 kohm with the PMOS, negligible against the 10 Mohm meter} 490 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -90 0 0 {name=l11 lab=DETIN}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l12 lab=MUX_DET_B}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l13 lab=ATEST_A}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l14 lab=VDD}
T {twice the NMOS width for an even on-resistance} 490 -80 0 0 0.2 0.2 {}
T {Output detector to ATEST_B} 800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -180 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -210 0 0 {name=l15 lab=DETOUT}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l16 lab=MUX_DET}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l17 lab=ATEST_B}
C {devices/lab_pin.sym} 860 -180 0 0 {name=l18 lab=VSS}
T {matches M1, so both detectors see the same switch} 890 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -60 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -90 0 0 {name=l19 lab=DETOUT}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l20 lab=MUX_DET_B}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l21 lab=ATEST_B}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l22 lab=VDD}
T {matches M2} 890 -80 0 0 0.2 0.2 {}
T {Bias replica to ATEST_A} 1200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -180 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -210 0 0 {name=l23 lab=IREP}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l24 lab=MUX_BIAS}
C {devices/lab_pin.sym} 1260 -150 0 0 {name=l25 lab=ATEST_A}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l26 lab=VSS}
T {drops under 0.1 V at 50 uA, so the replica source stays saturated at 0.9 V} 1290 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -60 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 0 0 {name=l27 lab=IREP}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l28 lab=MUX_BIAS_B}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l29 lab=ATEST_A}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l30 lab=VDD}
T {matches M2} 1290 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 60 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l31 lab=IREP}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l32 lab=MUX_BIAS_B}
C {devices/lab_pin.sym} 1260 90 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l34 lab=VSS}
T {sinks the replica outside bias mode, so IREP never floats up to VDD} 1290 40 0 0 0.2 0.2 {}
T {Ports} -40 200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 290 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 320 0 0 {name=p3 lab=TEST_EN}
C {devices/ipin.sym} 0 350 0 0 {name=p4 lab=TEST_SEL}
C {devices/ipin.sym} 0 380 0 0 {name=p5 lab=DETIN}
C {devices/ipin.sym} 0 410 0 0 {name=p6 lab=DETOUT}
C {devices/ipin.sym} 0 440 0 0 {name=p7 lab=IREP}
C {devices/ipin.sym} 0 470 0 0 {name=p8 lab=MUX_DET}
C {devices/ipin.sym} 0 500 0 0 {name=p9 lab=MUX_DET_B}
C {devices/ipin.sym} 0 530 0 0 {name=p10 lab=MUX_BIAS}
C {devices/ipin.sym} 0 560 0 0 {name=p11 lab=MUX_BIAS_B}
C {devices/iopin.sym} 0 590 0 0 {name=p12 lab=ATEST_A}
C {devices/iopin.sym} 0 620 0 0 {name=p13 lab=ATEST_B}
