v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower and YF coupling} 40 -460 0 0 0.3 0.3 {}
T {Current source, cascode and auxiliary common source} 760 -460 0 0 0.3 0.3 {}
T {about 19 kohm
10 MHz corner with CF} 320 -290 0 0 0.2 0.2 {}
T {CF, one CX unit of 1.06 pF
bottom plate on Y to keep YF clean} 300 -160 0 0 0.2 0.2 {}
T {MF, p-well in deep n-well tied to RFOUT
no body effect, about 3.3 mA and 22 mS
wide enough to leave the VBF feed 0.18 V at 1.71 V} 560 -340 0 0 0.2 0.2 {}
T {MPB, lvt, long L keeps gm/Id near 5 for low noise
feeds N2, so MNC carries only what MN2 draws
beyond MPB and runs at a lower VDSAT} 1260 -330 0 0 0.2 0.2 {}
T {MNC, 2.3 times MN2 at 60% of its current
for a low VDSAT, so that MN2 and MNC both
keep 0.1 V at the hot corners} 1040 -70 0 0 0.2 0.2 {}
T {MN2, same finger as MN1
about 4.6 mA and 65 mS} 1040 60 0 0 0.2 0.2 {}
N 40 -380 520 -380 {lab=VDD}
N 520 -380 920 -380 {lab=VDD}
N 520 -380 520 -230 {lab=VDD}
N 920 -380 1220 -380 {lab=VDD}
N 1220 -380 1220 -270 {lab=VDD}
N 1220 -240 1250 -240 {lab=VDD}
N 40 -320 200 -320 {lab=VBF}
N 200 -320 200 -290 {lab=VBF}
N 150 -260 180 -260 {lab=VSS}
N 200 -230 200 -200 {lab=YF}
N 200 -200 200 -180 {lab=YF}
N 200 -200 480 -200 {lab=YF}
N 200 -120 200 -80 {lab=Y}
N 40 -80 200 -80 {lab=Y}
N 520 -200 550 -200 {lab=RFOUT}
N 520 -170 520 -100 {lab=RFOUT}
N 520 -100 920 -100 {lab=RFOUT}
N 1220 -210 1220 20 {lab=N2}
N 920 -160 920 -100 {lab=RFOUT}
N 920 -160 1080 -160 {lab=RFOUT}
N 920 -100 920 -70 {lab=RFOUT}
N 840 -240 1180 -240 {lab=VBP}
N 840 -40 880 -40 {lab=VBC}
N 920 -40 950 -40 {lab=VSS}
N 920 -10 920 20 {lab=N2}
N 920 20 920 50 {lab=N2}
N 920 20 1080 20 {lab=N2}
N 1080 20 1220 20 {lab=N2}
N 40 80 880 80 {lab=XN}
N 920 80 950 80 {lab=VSS}
N 920 110 920 200 {lab=VSS}
N 40 200 920 200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 80 0 0 {name=M1 W=2.5 L=0.15 nf=1 mult=132 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -40 0 0 {name=M2 W=2.5 L=0.15 nf=1 mult=300 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M3 W=2.8 L=0.25 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -240 0 0 {name=M4 W=5 L=0.5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 -260 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} 360 -200 0 0 {name=l1 sig_type=std_logic lab=YF}
C {devices/lab_wire.sym} 920 20 1 0 {name=l2 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 150 -260 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 -200 0 1 {name=l4 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 1250 -240 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 950 -40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 950 80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 40 -380 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 80 0 1 {name=p3 lab=XN}
C {devices/iopin.sym} 40 -80 0 1 {name=p4 lab=Y}
C {devices/iopin.sym} 1080 -160 0 0 {name=p5 lab=RFOUT}
C {devices/ipin.sym} 840 -40 0 0 {name=p6 lab=VBC}
C {devices/ipin.sym} 840 -240 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} 40 -320 0 0 {name=p8 lab=VBF}
C {devices/iopin.sym} 1080 20 0 0 {name=p9 lab=N2}
C {devices/iopin.sym} 360 -240 0 0 {name=p10 lab=YF}
