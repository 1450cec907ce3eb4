v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias stack, always on} -880 -220 0 0 0.3 0.3 {}
T {DETIN detector} 0 -220 0 0 0.3 0.3 {}
T {DETOUT detector} 0 500 0 0 0.3 0.3 {}
T {follower replica, wider to cancel DIBL offset} -520 40 0 0 0.2 0.2 {}
T {2 mirror units for 2.7 uA} -540 340 0 0 0.2 0.2 {}
T {sized to absorb sink
channel charge at enable} -170 290 0 0 0.2 0.2 {}
T {0.2 pF on VB, bottom plate on VSS
keeps tap ripple off VB} -880 170 0 0 0.2 0.2 {}
T {series, c1 on RFX
small enough for the RFX load limit} 0 230 0 0 0.2 0.2 {}
T {shunt, c1 on VSS, sets tap ratio} 320 330 0 0 0.2 0.2 {}
T {60 kohm, 8 ns bias corner
light load at 0.1 GHz} 560 -40 0 0 0.2 0.2 {}
T {sized to cancel follower
gate kick at enable} 560 290 0 0 0.2 0.2 {}
T {drain switch, few mV drop at 9 uA} 1000 -60 0 0 0.2 0.2 {}
T {weak inversion at 9 uA for the largest shift, small gate load} 1000 60 0 0 0.2 0.2 {}
T {sink switch, small drop} 1000 180 0 0 0.2 0.2 {}
T {7 mirror units, 9 uA, area for matching} 1000 300 0 0 0.2 0.2 {}
T {2 pF keeps 2 GHz ripple near 3 % of shift
bottom plate on VSS} 1340 350 0 0 0.2 0.2 {}
T {precharge to VN while disabled, minimum size} 1600 240 0 0 0.2 0.2 {}
T {series, c1 on RFO, small for RF load} 0 950 0 0 0.2 0.2 {}
T {shunt, c1 on VSS, sets tap ratio} 320 1050 0 0 0.2 0.2 {}
T {n+ diffusion, about 3.3 kohm at tt, 1.7 times
the shunt units' reactance at 1 GHz, narrow so that
its width follows the active-area width of the
device corner, and it rises 0.14 %/K, so kout
follows process and temperature as the match term does} 560 680 0 0 0.2 0.2 {}
T {sized to cancel follower
gate kick at enable} 560 1010 0 0 0.2 0.2 {}
T {drain switch, few mV drop at 9 uA} 1000 660 0 0 0.2 0.2 {}
T {weak inversion at 9 uA for the largest shift, small gate load} 1000 780 0 0 0.2 0.2 {}
T {sink switch, small drop} 1000 900 0 0 0.2 0.2 {}
T {7 mirror units, 9 uA, area for matching} 1000 1020 0 0 0.2 0.2 {}
T {2 pF keeps 2 GHz ripple near 3 % of shift
bottom plate on VSS} 1340 1070 0 0 0.2 0.2 {}
T {precharge to VN while disabled, minimum size} 1600 960 0 0 0.2 0.2 {}
N -880 -120 880 -120 {lab=VDD}
N -880 420 -580 420 {lab=VSS}
N -580 420 300 420 {lab=VSS}
N 300 420 880 420 {lab=VSS}
N 880 420 1320 420 {lab=VSS}
N -880 20 -800 20 {lab=IDET}
N -800 20 -660 20 {lab=IDET}
N -660 20 -580 20 {lab=IDET}
N -580 20 -580 70 {lab=IDET}
N -660 20 -660 100 {lab=IDET}
N -660 100 -620 100 {lab=IDET}
N -800 20 -800 50 {lab=IDET}
N -800 110 -800 140 {lab=VSS}
N -580 100 -550 100 {lab=VSS}
N -580 130 -580 180 {lab=VN}
N -580 180 -580 230 {lab=VN}
N -580 230 -580 270 {lab=VN}
N -660 230 -580 230 {lab=VN}
N -660 230 -660 300 {lab=VN}
N -660 300 -620 300 {lab=VN}
N -580 180 -340 180 {lab=VN}
N -340 180 -240 180 {lab=VN}
N -580 330 -580 420 {lab=VSS}
N -580 300 -550 300 {lab=VSS}
N -340 180 -340 300 {lab=VN}
N -340 300 -320 300 {lab=VN}
N -280 240 -280 270 {lab=EN_B}
N -280 330 -280 360 {lab=EN_B}
N -280 300 -250 300 {lab=VSS}
N 0 200 100 200 {lab=RFX}
N 100 140 100 200 {lab=RFX}
N 100 80 300 80 {lab=GI}
N 300 80 480 80 {lab=GI}
N 480 80 560 80 {lab=GI}
N 560 80 840 80 {lab=GI}
N 300 140 300 420 {lab=VSS}
N 480 50 480 80 {lab=GI}
N 480 -40 480 -10 {lab=IDET}
N 500 20 530 20 {lab=VSS}
N 560 80 560 200 {lab=GI}
N 600 140 600 170 {lab=EN_B}
N 600 230 600 260 {lab=EN_B}
N 600 200 630 200 {lab=VSS}
N 880 -120 880 -70 {lab=VDD}
N 880 -40 910 -40 {lab=VDD}
N 810 -40 840 -40 {lab=EN_B}
N 880 -10 880 50 {lab=DI}
N 880 80 910 80 {lab=VSS}
N 880 110 880 140 {lab=DETIN}
N 880 140 880 170 {lab=DETIN}
N 810 200 840 200 {lab=EN}
N 880 200 910 200 {lab=VSS}
N 880 230 880 290 {lab=SI}
N 810 320 840 320 {lab=VN}
N 880 320 910 320 {lab=VSS}
N 880 350 880 420 {lab=VSS}
N 880 140 1320 140 {lab=DETIN}
N 1320 140 1500 140 {lab=DETIN}
N 1500 140 1640 140 {lab=DETIN}
N 1320 200 1320 420 {lab=VSS}
N 1500 140 1500 230 {lab=DETIN}
N 1430 260 1460 260 {lab=EN_B}
N 1500 290 1500 320 {lab=VN}
N 1500 260 1530 260 {lab=VSS}
N 0 600 880 600 {lab=VDD}
N 0 1140 300 1140 {lab=VSS}
N 300 1140 880 1140 {lab=VSS}
N 880 1140 1320 1140 {lab=VSS}
N 0 920 100 920 {lab=RFO}
N 100 860 100 920 {lab=RFO}
N 100 800 300 800 {lab=GO}
N 300 800 480 800 {lab=GO}
N 480 800 560 800 {lab=GO}
N 560 800 840 800 {lab=GO}
N 300 860 300 1140 {lab=VSS}
N 480 770 480 800 {lab=GO}
N 480 680 480 710 {lab=IDET}
N 500 740 530 740 {lab=VSS}
N 560 800 560 920 {lab=GO}
N 600 860 600 890 {lab=EN_B}
N 600 950 600 980 {lab=EN_B}
N 600 920 630 920 {lab=VSS}
N 880 600 880 650 {lab=VDD}
N 880 680 910 680 {lab=VDD}
N 810 680 840 680 {lab=EN_B}
N 880 710 880 770 {lab=DO}
N 880 800 910 800 {lab=VSS}
N 880 830 880 860 {lab=DETOUT}
N 880 860 880 890 {lab=DETOUT}
N 810 920 840 920 {lab=EN}
N 880 920 910 920 {lab=VSS}
N 880 950 880 1010 {lab=SO}
N 810 1040 840 1040 {lab=VN}
N 880 1040 910 1040 {lab=VSS}
N 880 1070 880 1140 {lab=VSS}
N 880 860 1320 860 {lab=DETOUT}
N 1320 860 1500 860 {lab=DETOUT}
N 1500 860 1640 860 {lab=DETOUT}
N 1320 920 1320 1140 {lab=VSS}
N 1500 860 1500 950 {lab=DETOUT}
N 1430 980 1460 980 {lab=EN_B}
N 1500 1010 1500 1040 {lab=VN}
N 1500 980 1530 980 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 100 0 0 {name=MT W=4 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=MD W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MK W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 80 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -40 0 0 {name=MPI W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 80 0 0 {name=MFI W=10.5 L=0.18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=MNI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 320 0 0 {name=MSI W=56 L=2 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 260 0 0 {name=MCI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 200 0 0 {name=MJI W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 480 20 2 0 {name=RI W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 170 0 0 {name=CFI model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 110 0 0 {name=CTI[1..15] model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 110 0 0 {name=CTI16 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 680 0 0 {name=MPO W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 800 0 0 {name=MFO W=10.5 L=0.18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 920 0 0 {name=MNO W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 1040 0 0 {name=MSO W=56 L=2 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 980 0 0 {name=MCO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 920 0 0 {name=MJO W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 480 740 2 0 {name=RO W=0.42 L=12 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 890 0 0 {name=CFO model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 830 0 0 {name=CTO[1..3] model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 830 0 0 {name=CTO[4..16] model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 140 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -550 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -550 300 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 180 0 1 {name=l4 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} -280 240 0 1 {name=l5 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} -280 360 0 1 {name=l6 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} -250 300 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l8 sig_type=std_logic lab=IDET}
C {devices/lab_pin.sym} 530 20 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 140 0 1 {name=l10 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 600 260 0 1 {name=l11 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 630 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 -40 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 810 -40 0 0 {name=l14 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 910 80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 200 0 0 {name=l16 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 910 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 320 0 0 {name=l18 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 910 320 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1430 260 0 0 {name=l20 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l21 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1530 260 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 80 0 0 {name=l23 sig_type=std_logic lab=GI}
C {devices/lab_wire.sym} 880 20 1 0 {name=l24 sig_type=std_logic lab=DI}
C {devices/lab_wire.sym} 880 260 1 0 {name=l25 sig_type=std_logic lab=SI}
C {devices/lab_pin.sym} 0 600 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1140 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 680 0 0 {name=l28 sig_type=std_logic lab=IDET}
C {devices/lab_pin.sym} 530 740 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 860 0 1 {name=l30 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 600 980 0 1 {name=l31 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 630 920 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 680 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 810 680 0 0 {name=l34 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 910 800 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 920 0 0 {name=l36 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 910 920 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 1040 0 0 {name=l38 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 910 1040 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1430 980 0 0 {name=l40 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1500 1040 0 1 {name=l41 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1530 980 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 800 0 0 {name=l43 sig_type=std_logic lab=GO}
C {devices/lab_wire.sym} 880 740 1 0 {name=l44 sig_type=std_logic lab=DO}
C {devices/lab_wire.sym} 880 980 1 0 {name=l45 sig_type=std_logic lab=SO}
C {devices/iopin.sym} -880 -120 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 420 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 200 0 0 {name=p3 lab=RFX}
C {devices/ipin.sym} 0 920 0 0 {name=p4 lab=RFO}
C {devices/ipin.sym} -880 20 0 0 {name=p5 lab=IDET}
C {devices/ipin.sym} -880 -70 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -880 -30 0 0 {name=p7 lab=EN_B}
C {devices/opin.sym} 1640 140 0 0 {name=p8 lab=DETIN}
C {devices/opin.sym} 1640 860 0 0 {name=p9 lab=DETOUT}
