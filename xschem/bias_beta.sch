v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference} 0 -800 0 0 0.3 0.3 {}
T {6 unit fingers of 20/4 feed M1. Long
units keep the PMOS mirrors within 2%} 240 -625 0 1 0.2 0.2 {}
T {Cascode on VN in its own n-well. Matches
M19, so M4 and M18 share one VSD} 240 -485 0 1 0.2 0.2 {}
T {Reference diode, 32 uA at 3 uA/um} 240 -325 0 1 0.2 0.2 {}
T {3 unit fingers, half of M4, so M3
draws only Iref/2} 800 -625 0 0 0.2 0.2 {}
T {Four times M1 at half its current,
density ratio 8 across R1} 800 -325 0 0 0.2 0.2 {}
T {7.2 kohm sets Iref. W 1.41 keeps
the heads small} 800 -205 0 0 0.2 0.2 {}
T {Start-up} 1200 -800 0 0 0.3 0.3 {}
T {About 0.5 uA pulls SU up while the
reference is off. Off in power-down} 1500 -625 0 0 0.2 0.2 {}
T {Half of M1. Sinks 30 times what M7
gives, so SU falls to a few mV} 1500 -325 0 0 0.2 0.2 {}
T {Pulls VP down at power-up. Standard
Vt, so it leaks pA once SU is low} 1980 -475 0 0 0.2 0.2 {}
T {Test currents} 2300 -800 0 0 0.3 0.3 {}
T {Same as M4, 1:1 copy of Iref} 2480 -625 0 1 0.2 0.2 {}
T {As M6. IREP within 2% of Iref
from 0 to 1.3 V} 2480 -485 0 1 0.2 0.2 {}
T {2 fingers, 0.083 Iref is 2.7 uA} 3040 -625 0 0 0.2 0.2 {}
T {VBN line} 0 80 0 0 0.3 0.3 {}
T {52 unit fingers, 8.7 Iref into the
VBN reference in the core} 260 255 0 0 0.2 0.2 {}
T {VBP line} 1200 80 0 0 0.3 0.3 {}
T {1.5 times M1, sinks the VBP
reference in the core} 1360 475 0 0 0.2 0.2 {}
T {VBF line} 2400 80 0 0 0.3 0.3 {}
T {22 unit fingers, 3.7 Iref} 2660 255 0 0 0.2 0.2 {}
T {MF replica at MF current density, body on
source in its own p-well, so RFOUT follows FL} 2660 395 0 0 0.2 0.2 {}
T {About 0.7 kohm. Its I R rises with temperature
while the M15 VGS falls, so FL stays near 0.68 V} 2560 535 0 0 0.2 0.2 {}
T {Eleven units of M1 at 3.7 Iref} 2660 635 0 0 0.2 0.2 {}
T {21 kohm} 3000 420 0 0 0.2 0.2 {}
T {2 pF, bottom plate on VSS} 3230 370 0 0 0.2 0.2 {}
T {VBC line} 3600 80 0 0 0.3 0.3 {}
T {9 unit fingers, 1.5 Iref} 3860 255 0 0 0.2 0.2 {}
T {Four MNC fingers at MNC current density} 3860 395 0 0 0.2 0.2 {}
T {About 6 kohm at 1.5 Iref puts CS and N2
near 0.29 V} 3860 535 0 0 0.2 0.2 {}
T {2 kohm. A larger value lets the MNC gate charge
pump VBC up under a large tone} 4200 420 0 0 0.2 0.2 {}
T {2.6 pF, bottom plate on VSS. AC ground
for the MNC gate} 4430 370 0 0 0.2 0.2 {}
N 200 -720 260 -720 {lab=VDD}
N 260 -720 380 -720 {lab=VDD}
N 380 -720 660 -720 {lab=VDD}
N 660 -720 780 -720 {lab=VDD}
N 380 -720 380 -630 {lab=VDD}
N 660 -720 660 -630 {lab=VDD}
N 260 -720 260 -600 {lab=VDD}
N 260 -600 380 -600 {lab=VDD}
N 660 -600 780 -600 {lab=VDD}
N 780 -720 780 -600 {lab=VDD}
N 420 -600 520 -600 {lab=VP}
N 520 -600 620 -600 {lab=VP}
N 520 -600 520 -540 {lab=VP}
N 520 -540 660 -540 {lab=VP}
N 660 -570 660 -540 {lab=VP}
N 660 -540 660 -400 {lab=VP}
N 660 -400 660 -330 {lab=VP}
N 660 -400 860 -400 {lab=VP}
N 380 -570 380 -530 {lab=K1}
N 380 -530 380 -490 {lab=K1}
N 260 -530 380 -530 {lab=K1}
N 260 -530 260 -460 {lab=K1}
N 260 -460 380 -460 {lab=K1}
N 380 -430 380 -400 {lab=VN}
N 380 -400 380 -380 {lab=VN}
N 380 -380 380 -330 {lab=VN}
N 200 -400 380 -400 {lab=VN}
N 380 -380 480 -380 {lab=VN}
N 420 -460 480 -460 {lab=VN}
N 480 -460 480 -380 {lab=VN}
N 480 -380 480 -300 {lab=VN}
N 420 -300 480 -300 {lab=VN}
N 480 -300 620 -300 {lab=VN}
N 660 -270 660 -240 {lab=NS}
N 660 -240 660 -210 {lab=NS}
N 380 -270 380 -80 {lab=VSS}
N 260 -300 380 -300 {lab=VSS}
N 260 -300 260 -80 {lab=VSS}
N 660 -300 780 -300 {lab=VSS}
N 780 -300 780 -80 {lab=VSS}
N 660 -150 660 -80 {lab=VSS}
N 600 -180 640 -180 {lab=VSS}
N 600 -180 600 -80 {lab=VSS}
N 200 -80 260 -80 {lab=VSS}
N 260 -80 380 -80 {lab=VSS}
N 380 -80 600 -80 {lab=VSS}
N 600 -80 660 -80 {lab=VSS}
N 660 -80 780 -80 {lab=VSS}
N 1200 -720 1360 -720 {lab=VDD}
N 1360 -720 1480 -720 {lab=VDD}
N 1360 -720 1360 -630 {lab=VDD}
N 1360 -600 1480 -600 {lab=VDD}
N 1480 -720 1480 -600 {lab=VDD}
N 1260 -600 1320 -600 {lab=BIAS_OFF}
N 1360 -570 1360 -450 {lab=SU}
N 1360 -450 1360 -330 {lab=SU}
N 1360 -450 1800 -450 {lab=SU}
N 1280 -300 1320 -300 {lab=VN}
N 1760 -540 1840 -540 {lab=VP}
N 1840 -540 1840 -480 {lab=VP}
N 1360 -270 1360 -80 {lab=VSS}
N 1360 -300 1480 -300 {lab=VSS}
N 1480 -300 1480 -80 {lab=VSS}
N 1840 -420 1840 -80 {lab=VSS}
N 1840 -450 1960 -450 {lab=VSS}
N 1960 -450 1960 -80 {lab=VSS}
N 1200 -80 1360 -80 {lab=VSS}
N 1360 -80 1480 -80 {lab=VSS}
N 1480 -80 1840 -80 {lab=VSS}
N 1840 -80 1960 -80 {lab=VSS}
N 2500 -720 2620 -720 {lab=VDD}
N 2620 -720 2900 -720 {lab=VDD}
N 2900 -720 3020 -720 {lab=VDD}
N 2620 -720 2620 -630 {lab=VDD}
N 2500 -720 2500 -600 {lab=VDD}
N 2500 -600 2620 -600 {lab=VDD}
N 2900 -720 2900 -630 {lab=VDD}
N 2900 -600 3020 -600 {lab=VDD}
N 3020 -720 3020 -600 {lab=VDD}
N 2620 -570 2620 -530 {lab=K2}
N 2620 -530 2620 -490 {lab=K2}
N 2500 -530 2620 -530 {lab=K2}
N 2500 -530 2500 -460 {lab=K2}
N 2500 -460 2620 -460 {lab=K2}
N 2660 -600 2760 -600 {lab=VP}
N 2760 -600 2860 -600 {lab=VP}
N 2760 -660 2760 -600 {lab=VP}
N 2660 -460 2720 -460 {lab=VN}
N 2620 -430 2620 -360 {lab=IREP}
N 2620 -360 3260 -360 {lab=IREP}
N 2900 -570 2900 -520 {lab=IDET}
N 2900 -520 3260 -520 {lab=IDET}
N 2400 160 2520 160 {lab=VDD}
N 2520 160 2640 160 {lab=VDD}
N 2520 160 2520 250 {lab=VDD}
N 2520 280 2640 280 {lab=VDD}
N 2640 160 2640 280 {lab=VDD}
N 2400 280 2480 280 {lab=VP}
N 2520 310 2520 350 {lab=FB}
N 2520 350 2520 370 {lab=FB}
N 2520 370 2520 390 {lab=FB}
N 2440 370 2520 370 {lab=FB}
N 2440 370 2440 420 {lab=FB}
N 2440 420 2480 420 {lab=FB}
N 2520 350 2700 350 {lab=FB}
N 2700 350 2950 350 {lab=FB}
N 2520 450 2520 490 {lab=FL}
N 2520 490 2520 510 {lab=FL}
N 2520 510 2520 530 {lab=FL}
N 2520 420 2640 420 {lab=FL}
N 2640 420 2640 490 {lab=FL}
N 2520 490 2640 490 {lab=FL}
N 3010 350 3100 350 {lab=VBF}
N 3100 350 3360 350 {lab=VBF}
N 2520 590 2520 610 {lab=FD}
N 2520 610 2520 630 {lab=FD}
N 2440 610 2520 610 {lab=FD}
N 2440 610 2440 660 {lab=FD}
N 2440 660 2480 660 {lab=FD}
N 2520 690 2520 720 {lab=VSS}
N 2520 660 2640 660 {lab=VSS}
N 2640 660 2640 720 {lab=VSS}
N 2980 370 2980 720 {lab=VSS}
N 3100 410 3100 720 {lab=VSS}
N 2400 720 2520 720 {lab=VSS}
N 2520 720 2640 720 {lab=VSS}
N 2640 720 2980 720 {lab=VSS}
N 2980 720 3100 720 {lab=VSS}
N 3600 160 3720 160 {lab=VDD}
N 3720 160 3840 160 {lab=VDD}
N 3720 160 3720 250 {lab=VDD}
N 3720 280 3840 280 {lab=VDD}
N 3840 160 3840 280 {lab=VDD}
N 3600 280 3680 280 {lab=VP}
N 3720 310 3720 350 {lab=CB}
N 3720 350 3720 370 {lab=CB}
N 3720 370 3720 390 {lab=CB}
N 3640 370 3720 370 {lab=CB}
N 3640 370 3640 420 {lab=CB}
N 3640 420 3680 420 {lab=CB}
N 3720 350 3900 350 {lab=CB}
N 3900 350 4150 350 {lab=CB}
N 3720 450 3720 490 {lab=CS}
N 3720 490 3720 530 {lab=CS}
N 4210 350 4300 350 {lab=VBC}
N 4300 350 4560 350 {lab=VBC}
N 3720 420 3840 420 {lab=VSS}
N 3840 420 3840 720 {lab=VSS}
N 3720 590 3720 720 {lab=VSS}
N 3660 560 3700 560 {lab=VSS}
N 3660 560 3660 720 {lab=VSS}
N 4180 370 4180 720 {lab=VSS}
N 4300 410 4300 720 {lab=VSS}
N 3600 720 3660 720 {lab=VSS}
N 3660 720 3720 720 {lab=VSS}
N 3720 720 3840 720 {lab=VSS}
N 3840 720 4180 720 {lab=VSS}
N 4180 720 4300 720 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 1 {name=M1 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -300 0 0 {name=M3 W=40 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 1 {name=M4 W=120 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -600 0 0 {name=M5 W=60 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -460 0 1 {name=M6 W=30 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -600 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -300 0 0 {name=M8 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -450 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 280 0 0 {name=M9 W=1040 L=4 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 420 0 0 {name=M12 W=15 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 280 0 0 {name=M13 W=440 L=4 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 420 0 0 {name=M14 W=2.8 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 660 0 0 {name=M15 W=55 L=1 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2520 560 0 0 {name=R7 W=1.41 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 560 0 0 {name=l32 lab=VSS}
C {devices/lab_wire.sym} 2520 610 0 0 {name=l33 lab=FD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 280 0 0 {name=M16 W=180 L=4 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 420 0 0 {name=M17 W=2.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -600 0 1 {name=M18 W=120 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -460 0 1 {name=M19 W=30 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -600 0 0 {name=M20 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 660 -180 0 0 {name=R1 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2980 350 3 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3720 560 0 0 {name=R5 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4180 350 3 0 {name=R6 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 380 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 380 0 0 {name=C4 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l1 lab=VN}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l2 lab=VP}
C {devices/lab_pin.sym} 1200 -720 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l5 lab=VN}
C {devices/lab_pin.sym} 1760 -540 0 0 {name=l6 lab=VP}
C {devices/lab_pin.sym} 2500 -720 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 2760 -660 0 0 {name=l8 lab=VP}
C {devices/lab_pin.sym} 2720 -460 0 1 {name=l9 lab=VN}
C {devices/lab_pin.sym} 0 280 0 0 {name=l12 lab=VP}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l15 lab=VN}
C {devices/lab_pin.sym} 2400 160 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 2400 720 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2400 280 0 0 {name=l18 lab=VP}
C {devices/lab_pin.sym} 3600 160 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 3600 720 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 3600 280 0 0 {name=l21 lab=VP}
C {devices/lab_wire.sym} 380 -530 0 0 {name=l22 lab=K1}
C {devices/lab_wire.sym} 660 -240 0 0 {name=l23 lab=NS}
C {devices/lab_wire.sym} 1360 -450 0 0 {name=l24 lab=SU}
C {devices/lab_wire.sym} 2620 -530 0 0 {name=l25 lab=K2}
C {devices/lab_wire.sym} 2700 350 0 0 {name=l28 lab=FB}
C {devices/lab_wire.sym} 2520 490 0 0 {name=l29 lab=FL}
C {devices/lab_wire.sym} 3900 350 0 0 {name=l30 lab=CB}
C {devices/lab_wire.sym} 3720 490 0 0 {name=l31 lab=CS}
C {devices/iopin.sym} 200 -720 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 -80 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 4560 350 0 0 {name=p4 lab=VBC}
C {devices/opin.sym} 3360 350 0 0 {name=p6 lab=VBF}
C {devices/opin.sym} 3260 -360 0 0 {name=p7 lab=IREP}
C {devices/opin.sym} 3260 -520 0 0 {name=p8 lab=IDET}
N 0 160 120 160 {lab=VDD}
N 120 160 120 250 {lab=VDD}
N 120 280 160 280 {lab=VDD}
N 160 160 160 280 {lab=VDD}
N 120 160 160 160 {lab=VDD}
N 0 280 80 280 {lab=VP}
N 120 310 120 350 {lab=INB}
N 120 350 400 350 {lab=INB}
N 1200 420 1280 420 {lab=VN}
N 1320 350 1320 390 {lab=IPB}
N 1320 350 1600 350 {lab=IPB}
N 1320 450 1320 720 {lab=VSS}
N 1320 420 1440 420 {lab=VSS}
N 1440 420 1440 720 {lab=VSS}
N 1200 720 1320 720 {lab=VSS}
N 1320 720 1440 720 {lab=VSS}
C {devices/opin.sym} 400 350 0 0 {name=p3 lab=INB}
C {devices/iopin.sym} 1600 350 0 0 {name=p5 lab=IPB}
C {devices/lab_pin.sym} 0 160 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l14 lab=VSS}
T {Power-down} 4800 -800 0 0 0.3 0.3 {}
T {Lifts VP, so every PMOS mirror,
IREP and IDET stop} 5080 -560 0 0 0.2 0.2 {}
T {Lifts IPB, so MPB's gate follows
through RPR} 5480 -560 0 0 0.2 0.2 {}
T {VN and SU held low, so the
reference and its start-up stay off} 4880 -200 0 0 0.2 0.2 {}
T {INB, VBC and VBF to VSS. XN follows INB through RBN
within 1 us, so MN1 and MN2 stop, and MF draws
nothing from the mixer's load} 5480 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} 4800 -720 0 0 {name=p9 lab=BIAS_OFF}
C {devices/ipin.sym} 4800 -680 0 0 {name=p10 lab=BIAS_OFF_B}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -600 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5020 -630 5020 -660 {lab=VDD}
N 5020 -600 5060 -600 {lab=VDD}
N 5020 -570 5020 -540 {lab=VP}
N 4940 -600 4980 -600 {lab=BIAS_OFF_B}
C {devices/lab_pin.sym} 5020 -660 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 5060 -600 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 5020 -540 0 0 {name=l42 lab=VP}
C {devices/lab_pin.sym} 4940 -600 0 0 {name=l43 lab=BIAS_OFF_B}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -600 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5420 -630 5420 -660 {lab=VDD}
N 5420 -600 5460 -600 {lab=VDD}
N 5420 -570 5420 -540 {lab=IPB}
N 5340 -600 5380 -600 {lab=BIAS_OFF_B}
C {devices/lab_pin.sym} 5420 -660 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 5460 -600 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 5420 -540 0 0 {name=l46 lab=IPB}
C {devices/lab_pin.sym} 5340 -600 0 0 {name=l47 lab=BIAS_OFF_B}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5020 -330 5020 -360 {lab=VN}
N 5020 -300 5060 -300 {lab=VSS}
N 5020 -270 5020 -240 {lab=VSS}
N 4940 -300 4980 -300 {lab=BIAS_OFF}
C {devices/lab_pin.sym} 5020 -360 0 0 {name=l48 lab=VN}
C {devices/lab_pin.sym} 5060 -300 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 5020 -240 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 4940 -300 0 0 {name=l51 lab=BIAS_OFF}
C {sky130_fd_pr/nfet_01v8.sym} 5240 -300 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5260 -330 5260 -360 {lab=SU}
N 5260 -300 5300 -300 {lab=VSS}
N 5260 -270 5260 -240 {lab=VSS}
N 5180 -300 5220 -300 {lab=BIAS_OFF}
C {devices/lab_pin.sym} 5260 -360 0 0 {name=l52 lab=SU}
C {devices/lab_pin.sym} 5300 -300 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 5260 -240 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 5180 -300 0 0 {name=l55 lab=BIAS_OFF}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -300 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5620 -330 5620 -360 {lab=INB}
N 5620 -300 5660 -300 {lab=VSS}
N 5620 -270 5620 -240 {lab=VSS}
N 5540 -300 5580 -300 {lab=BIAS_OFF}
C {devices/lab_pin.sym} 5620 -360 0 0 {name=l56 lab=INB}
C {devices/lab_pin.sym} 5660 -300 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 5620 -240 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 5540 -300 0 0 {name=l59 lab=BIAS_OFF}
C {sky130_fd_pr/nfet_01v8.sym} 5840 -300 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5860 -330 5860 -360 {lab=VBC}
N 5860 -300 5900 -300 {lab=VSS}
N 5860 -270 5860 -240 {lab=VSS}
N 5780 -300 5820 -300 {lab=BIAS_OFF}
C {devices/lab_pin.sym} 5860 -360 0 0 {name=l60 lab=VBC}
C {devices/lab_pin.sym} 5900 -300 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 5860 -240 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 5780 -300 0 0 {name=l63 lab=BIAS_OFF}
C {sky130_fd_pr/nfet_01v8.sym} 6080 -300 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6100 -330 6100 -360 {lab=VBF}
N 6100 -300 6140 -300 {lab=VSS}
N 6100 -270 6100 -240 {lab=VSS}
N 6020 -300 6060 -300 {lab=BIAS_OFF}
C {devices/lab_pin.sym} 6100 -360 0 0 {name=l64 lab=VBF}
C {devices/lab_pin.sym} 6140 -300 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 6100 -240 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 6020 -300 0 0 {name=l67 lab=BIAS_OFF}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l68 lab=BIAS_OFF}
