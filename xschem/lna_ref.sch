v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VBN reference} 0 80 0 0 0.3 0.3 {}
T {8.7 Iref from the bias cell. INB is VBN itself,
filtered by RBN and CX at XN} -160 250 0 0 0.2 0.2 {}
T {MNC replica at MNC density. Holds the MNR drain
at the N2 level, so MN2 copies MNR exactly} 260 395 0 0 0.2 0.2 {}
T {Eight MN2 fingers, drawn in the MN1 and MN2 row.
Its source is on the core's VSS rail, so a ground
drop moves VBN with the core's sources} 260 535 0 0 0.2 0.2 {}
T {VBP reference} 1200 80 0 0 0.3 0.3 {}
T {One MPB finger at 1.5 Iref,
source on the core's VDD rail} 1460 255 0 0 0.2 0.2 {}
T {1.5 Iref into the bias cell} 1020 460 0 0 0.2 0.2 {}
T {25 kohm, 21 kohm at the low corner} 1800 420 0 0 0.2 0.2 {}
T {5.9 pF, bottom plate on VDD, the MPB source.
1.1 MHz corner} 1930 260 0 0 0.2 0.2 {}
N 0 310 120 310 {lab=INB}
N 120 310 120 350 {lab=INB}
N 120 350 120 370 {lab=INB}
N 120 370 120 390 {lab=INB}
N 40 370 120 370 {lab=INB}
N 40 370 40 560 {lab=INB}
N 40 560 80 560 {lab=INB}
N 120 350 400 350 {lab=INB}
N 120 450 120 490 {lab=NR}
N 120 490 120 530 {lab=NR}
N 120 590 120 720 {lab=VSS}
N 120 560 240 560 {lab=VSS}
N 120 420 240 420 {lab=VSS}
N 240 420 240 560 {lab=VSS}
N 240 560 240 720 {lab=VSS}
N 0 720 120 720 {lab=VSS}
N 120 720 240 720 {lab=VSS}
N 1200 160 1320 160 {lab=VDD}
N 1320 160 1440 160 {lab=VDD}
N 1440 160 1900 160 {lab=VDD}
N 1320 160 1320 250 {lab=VDD}
N 1320 280 1440 280 {lab=VDD}
N 1440 160 1440 280 {lab=VDD}
N 1900 160 1900 290 {lab=VDD}
N 1320 310 1320 330 {lab=IPB}
N 1320 330 1320 350 {lab=IPB}
N 1320 350 1320 440 {lab=IPB}
N 1200 440 1320 440 {lab=IPB}
N 1240 280 1280 280 {lab=IPB}
N 1240 280 1240 330 {lab=IPB}
N 1240 330 1320 330 {lab=IPB}
N 1320 350 1500 350 {lab=IPB}
N 1500 350 1750 350 {lab=IPB}
N 1810 350 1900 350 {lab=VBP}
N 1900 350 2160 350 {lab=VBP}
N 1780 370 1780 720 {lab=VSS}
N 1200 720 1780 720 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 560 0 0 {name=MNR W=2.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 420 0 0 {name=MNRC W=2.5 L=0.15 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 280 0 0 {name=MPR W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1780 350 3 0 {name=RPR W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 320 2 0 {name=CPR model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 120 490 0 0 {name=l1 lab=NR}
C {devices/lab_pin.sym} 80 420 0 0 {name=l2 lab=VBC}
C {devices/lab_pin.sym} 0 720 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1200 160 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l5 lab=VSS}
C {devices/iopin.sym} 0 -40 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 310 0 1 {name=p3 lab=INB}
C {devices/iopin.sym} 1200 440 0 1 {name=p4 lab=IPB}
C {devices/ipin.sym} 0 40 0 0 {name=p5 lab=VBC}
C {devices/opin.sym} 2160 350 0 0 {name=p7 lab=VBP}
C {devices/lab_wire.sym} 300 350 0 0 {name=l6 lab=INB}
