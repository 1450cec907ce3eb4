v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-reuse inverter with shunt feedback} 260 -460 0 0 0.3 0.3 {}
T {Coupling and XN bias} 40 -290 0 0 0.3 0.3 {}
T {RF, about 400 ohm
Y over X near 7, noise share near 0.2} 780 -330 0 0 0.2 0.2 {}
T {MP1, lvt for headroom, shortest lvt L
for the least gate capacitance on X
self-biases to MN1 current at VSG near 1 V} 780 -230 0 0 0.2 0.2 {}
T {MN1, same finger as MN2
3.4 mA at gm/Id near 12 sets Rin with MP1 and RF} 780 -70 0 0 0.2 0.2 {}
T {CX, six units, 6.3 pF in all
holds XN near 0.86 of X} 270 -150 0 0 0.2 0.2 {}
T {about 10 kohm. The inverter multiplies CX about
four times at DC, so XN settles within 1.5 us of a tone.
20 kohm took 3 us, for 0.02 dB less noise} 60 100 0 0 0.2 0.2 {}
N 40 -200 160 -200 {lab=X}
N 160 -200 260 -200 {lab=X}
N 260 -200 480 -200 {lab=X}
N 160 -200 160 -150 {lab=X}
N 260 -360 260 -200 {lab=X}
N 260 -360 660 -360 {lab=X}
N 660 -360 660 -280 {lab=X}
N 660 -220 660 -120 {lab=Y}
N 520 -170 520 -120 {lab=Y}
N 520 -120 520 -70 {lab=Y}
N 520 -120 660 -120 {lab=Y}
N 660 -120 760 -120 {lab=Y}
N 610 -250 640 -250 {lab=VSS}
N 520 -260 520 -230 {lab=VDD}
N 520 -200 550 -200 {lab=VDD}
N 520 -10 520 20 {lab=VSS}
N 520 -40 550 -40 {lab=VSS}
N 160 -90 160 -40 {lab=XN}
N 160 -40 240 -40 {lab=XN}
N 240 -40 400 -40 {lab=XN}
N 400 -40 480 -40 {lab=XN}
N 240 -40 240 -10 {lab=XN}
N 400 -40 400 120 {lab=XN}
N 400 120 760 120 {lab=XN}
N 240 50 240 80 {lab=VBN}
N 40 80 240 80 {lab=VBN}
N 190 20 220 20 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M1 W=4 L=0.35 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 0 {name=M2 W=2.5 L=0.15 nf=1 mult=56 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 660 -250 0 0 {name=R1 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -120 0 0 {name=C[1..6] model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 240 20 2 1 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 610 -250 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 550 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 20 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 20 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 40 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -380 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -200 0 1 {name=p3 lab=X}
C {devices/iopin.sym} 760 120 0 0 {name=p4 lab=XN}
C {devices/iopin.sym} 760 -120 0 0 {name=p5 lab=Y}
C {devices/ipin.sym} 40 80 0 0 {name=p6 lab=VBN}
