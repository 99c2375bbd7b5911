v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GATE BIAS STRING} -60 -520 0 0 0.4 0.4 {}
T {INPUT COUPLING} 560 -520 0 0 0.4 0.4 {}
T {PAIR AND LOADS} 960 -520 0 0 0.4 0.4 {}
N -300 -440 1700 -440 {lab=vdd}
N -300 260 1700 260 {lab=vss}
N -300 -360 760 -360 {lab=in_p}
N 760 -360 760 -130 {lab=in_p}
N -300 -240 600 -240 {lab=ibias}
N 0 -240 0 -210 {lab=ibias}
N 0 -150 0 -70 {}
N 0 -110 40 -110 {}
N 0 -10 0 110 {}
N 60 140 60 80 {}
N 60 80 0 80 {}
N 0 170 0 260 {lab=vss}
N 40 140 1050 140 {}
N 600 -240 600 -160 {lab=ibias}
N 600 -100 600 -40 {lab=gp}
N 760 -70 760 -40 {lab=gp}
N 600 -40 920 -40 {lab=gp}
N 1090 -440 1090 -360 {lab=vdd}
N 1090 -300 1090 -260 {}
N 960 -260 1220 -260 {}
N 960 -260 960 -230 {}
N 1220 -260 1220 -230 {}
N 960 -170 960 -70 {lab=out_n}
N 960 -140 920 -140 {lab=out_n}
N 1220 -170 1220 -70 {lab=out_p}
N 1220 -120 1800 -120 {lab=out_p}
N 960 -10 960 40 {}
N 960 40 1220 40 {}
N 1220 40 1220 -10 {}
N 1090 40 1090 110 {}
N 1090 170 1090 260 {lab=vss}
N 1260 -40 1280 -40 {lab=gn}
N 1280 -40 1280 60 {lab=gn}
N 1280 60 1640 60 {lab=gn}
N 1440 0 1440 -10 {lab=in_n}
N 1640 0 1640 -10 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -180 0 0 {name=R6 L=3.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l1 lab=vss}
T {2.2 kohm, 55 mV gate offset at 25 uA, holds out_p high at rest} 130 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 -110 0 1 {name=l2 lab=ref}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -40 0 0 {name=R7 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l3 lab=vss}
T {6 kohm, lifts the gate bias to about 1.0 V} 130 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 140 0 1 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 140 -40 140 {lab=vss}
C {devices/lab_pin.sym} -40 140 0 0 {name=l4 lab=vss}
T {mirror input, 12.5 uA/um} 80 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -130 0 0 {name=R4 L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l5 lab=vss}
T {20 kohm, corner near 50 MHz, recovers from a tank common-mode step in tens of ns} 200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {150 fF, 0.9 of the swing reaches the gate, bottom plate on the gate side to keep the tank load} 60 -340 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 860 -40 0 0 {name=l6 sig_type=std_logic lab=gp}
C {sky130_fd_pr/res_high_po_2p85.sym} 1090 -330 0 0 {name=R1 L=1.94 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1070 -330 0 0 {name=l7 lab=vss}
T {350 ohm, output common mode near 1.15 V for latch headroom} 1100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 -200 0 0 {name=R3 L=2.37 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l8 lab=vss}
T {800 ohm} 970 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 -200 0 0 {name=R2 L=2.37 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l9 lab=vss}
T {800 ohm} 1230 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l10 lab=out_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -40 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 960 -40 1000 -40 {lab=vss}
C {devices/lab_pin.sym} 1000 -40 0 1 {name=l11 lab=vss}
T {gain near 3 into 800 ohm} 970 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -40 0 1 {name=M4 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1220 -40 1180 -40 {lab=vss}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l12 lab=vss}
T {matched to M3, offset comes from the gate bias} 1230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 140 0 0 {name=M2 L=0.5 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1090 140 1130 140 {lab=vss}
C {devices/lab_pin.sym} 1130 140 0 1 {name=l13 lab=vss}
T {40:1, 1 mA tail} 1100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 30 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -10 0 1 {name=l14 lab=in_n}
T {matched to C1} 1455 80 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1330 60 0 0 {name=l15 sig_type=std_logic lab=gn}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 30 0 0 {name=R5 L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1640 -10 0 1 {name=l17 lab=ref}
T {matched to R4} 1655 80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -360 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -300 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 1800 -120 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 1800 -160 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -300 -240 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 -440 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 260 0 1 {name=p7 lab=vss}
