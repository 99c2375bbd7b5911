v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REF FLIP-FLOP} 0 -200 0 0 0.4 0.4 {}
T {RESET NOR} 60 380 0 0 0.4 0.4 {}
T {DIV FLIP-FLOP} 0 800 0 0 0.4 0.4 {}
N 0 -120 1780 -120 {lab=vdd}
N 0 270 1780 270 {lab=vss}
N 240 350 1780 350 {lab=vdd}
N 240 700 1780 700 {lab=vss}
N 0 0 80 0 {lab=ref}
N 120 -120 120 -30 {lab=vdd}
N 120 30 120 70 {}
N 120 130 120 150 {}
N 120 150 120 170 {}
N 120 230 120 270 {lab=vss}
N 80 100 60 100 {lab=rst}
N 60 100 60 200 {lab=rst}
N 60 200 80 200 {lab=rst}
N 120 0 220 0 {lab=vdd}
N 120 100 220 100 {lab=vdd}
N 120 200 220 200 {lab=vss}
N 120 150 420 150 {}
N 420 0 420 150 {}
N 420 150 420 200 {}
N 420 0 480 0 {}
N 420 200 480 200 {}
N 520 -120 520 -30 {lab=vdd}
N 520 30 520 50 {lab=hold_ref}
N 520 50 520 70 {lab=hold_ref}
N 520 130 520 170 {}
N 520 230 520 270 {lab=vss}
N 520 0 620 0 {lab=vdd}
N 520 100 620 100 {lab=vss}
N 520 200 620 200 {lab=vss}
N 520 50 880 50 {lab=hold_ref}
N 880 -30 900 -30 {lab=hold_ref}
N 880 -30 880 50 {lab=hold_ref}
N 880 50 880 130 {lab=hold_ref}
N 880 130 900 130 {lab=hold_ref}
N 940 -120 940 -60 {lab=vdd}
N 940 0 940 50 {}
N 940 50 940 100 {}
N 940 160 940 270 {lab=vss}
N 940 -30 1040 -30 {lab=vdd}
N 940 130 1040 130 {lab=vss}
N 940 50 1300 50 {}
N 1300 -30 1320 -30 {}
N 1300 -30 1300 50 {}
N 1300 50 1300 130 {}
N 1300 130 1320 130 {}
N 1360 -120 1360 -60 {lab=vdd}
N 1360 0 1360 50 {}
N 1360 50 1360 100 {}
N 1360 160 1360 270 {lab=vss}
N 1360 -30 1460 -30 {lab=vdd}
N 1360 130 1460 130 {lab=vss}
N 1360 50 1720 50 {}
N 1720 -30 1740 -30 {}
N 1720 -30 1720 50 {}
N 1720 50 1720 130 {}
N 1720 130 1740 130 {}
N 1780 -120 1780 -60 {lab=vdd}
N 1780 0 1780 50 {lab=up}
N 1780 50 1780 100 {lab=up}
N 1780 160 1780 270 {lab=vss}
N 1780 -30 1880 -30 {lab=vdd}
N 1780 130 1880 130 {lab=vss}
N 1780 50 2160 50 {lab=up}
N 320 350 320 410 {lab=vdd}
N 320 470 320 510 {}
N 320 570 320 590 {lab=rst}
N 320 590 320 610 {lab=rst}
N 320 590 660 590 {lab=rst}
N 660 590 660 610 {lab=rst}
N 320 670 320 700 {lab=vss}
N 660 670 660 700 {lab=vss}
N 320 440 420 440 {lab=vdd}
N 320 540 420 540 {lab=vdd}
N 320 640 420 640 {lab=vss}
N 660 640 760 640 {lab=vss}
N 820 520 880 520 {lab=hold_ref}
N 880 440 900 440 {lab=hold_ref}
N 880 440 880 520 {lab=hold_ref}
N 880 520 880 600 {lab=hold_ref}
N 880 600 900 600 {lab=hold_ref}
N 940 350 940 410 {lab=vdd}
N 940 470 940 520 {}
N 940 520 940 570 {}
N 940 630 940 700 {lab=vss}
N 940 440 1040 440 {lab=vdd}
N 940 600 1040 600 {lab=vss}
N 940 520 1140 520 {}
N 1140 520 1140 460 {}
N 1140 460 1240 460 {}
N 1240 460 1240 490 {}
N 1240 460 1520 460 {}
N 1520 460 1520 490 {}
N 1240 520 1340 520 {lab=vss}
N 1520 520 1620 520 {lab=vdd}
N 1240 550 1240 580 {}
N 1240 580 1520 580 {}
N 1520 550 1520 580 {}
N 1520 580 1720 580 {}
N 1720 440 1740 440 {}
N 1720 440 1720 580 {}
N 1720 580 1720 600 {}
N 1720 600 1740 600 {}
N 1780 350 1780 410 {lab=vdd}
N 1780 470 1780 520 {lab=upb}
N 1780 520 1780 570 {lab=upb}
N 1780 630 1780 700 {lab=vss}
N 1780 440 1880 440 {lab=vdd}
N 1780 600 1880 600 {lab=vss}
N 1780 520 2160 520 {lab=upb}
N 0 880 2100 880 {lab=vdd}
N 0 1270 1780 1270 {lab=vss}
N 860 1350 2100 1350 {lab=vdd}
N 860 1700 1780 1700 {lab=vss}
N 0 1000 80 1000 {lab=div}
N 120 880 120 970 {lab=vdd}
N 120 1030 120 1070 {}
N 120 1130 120 1150 {}
N 120 1150 120 1170 {}
N 120 1230 120 1270 {lab=vss}
N 80 1100 60 1100 {lab=rst}
N 60 1100 60 1200 {lab=rst}
N 60 1200 80 1200 {lab=rst}
N 120 1000 220 1000 {lab=vdd}
N 120 1100 220 1100 {lab=vdd}
N 120 1200 220 1200 {lab=vss}
N 120 1150 420 1150 {}
N 420 1000 420 1150 {}
N 420 1150 420 1200 {}
N 420 1000 480 1000 {}
N 420 1200 480 1200 {}
N 520 880 520 970 {lab=vdd}
N 520 1030 520 1050 {lab=hold_div}
N 520 1050 520 1070 {lab=hold_div}
N 520 1130 520 1170 {}
N 520 1230 520 1270 {lab=vss}
N 520 1000 620 1000 {lab=vdd}
N 520 1100 620 1100 {lab=vss}
N 520 1200 620 1200 {lab=vss}
N 520 1050 880 1050 {lab=hold_div}
N 880 970 900 970 {lab=hold_div}
N 880 970 880 1050 {lab=hold_div}
N 880 1050 880 1130 {lab=hold_div}
N 880 1130 900 1130 {lab=hold_div}
N 940 880 940 940 {lab=vdd}
N 940 1000 940 1050 {}
N 940 1050 940 1100 {}
N 940 1160 940 1270 {lab=vss}
N 940 970 1040 970 {lab=vdd}
N 940 1130 1040 1130 {lab=vss}
N 940 1050 1300 1050 {}
N 1300 970 1320 970 {}
N 1300 970 1300 1050 {}
N 1300 1050 1300 1130 {}
N 1300 1130 1320 1130 {}
N 1360 880 1360 940 {lab=vdd}
N 1360 1000 1360 1050 {}
N 1360 1050 1360 1100 {}
N 1360 1160 1360 1270 {lab=vss}
N 1360 970 1460 970 {lab=vdd}
N 1360 1130 1460 1130 {lab=vss}
N 1360 1050 1720 1050 {}
N 1720 970 1740 970 {}
N 1720 970 1720 1050 {}
N 1720 1050 1720 1130 {}
N 1720 1130 1740 1130 {}
N 1780 880 1780 940 {lab=vdd}
N 1780 1000 1780 1050 {lab=dn}
N 1780 1050 1780 1100 {lab=dn}
N 1780 1160 1780 1270 {lab=vss}
N 1780 970 1880 970 {lab=vdd}
N 1780 1130 1880 1130 {lab=vss}
N 1780 1050 1920 1050 {lab=dn}
N 1920 1050 2160 1050 {lab=dn}
N 1920 1050 1920 990 {lab=dn}
N 1920 990 1940 990 {lab=dn}
N 1980 880 1980 960 {lab=vdd}
N 1980 990 2100 990 {lab=vdd}
N 1980 1020 1980 1030 {lab=vdd}
N 1980 1030 2100 1030 {lab=vdd}
N 2100 1030 2100 990 {lab=vdd}
N 2100 990 2100 880 {lab=vdd}
N 820 1520 880 1520 {lab=hold_div}
N 880 1440 900 1440 {lab=hold_div}
N 880 1440 880 1520 {lab=hold_div}
N 880 1520 880 1600 {lab=hold_div}
N 880 1600 900 1600 {lab=hold_div}
N 940 1350 940 1410 {lab=vdd}
N 940 1470 940 1520 {}
N 940 1520 940 1570 {}
N 940 1630 940 1700 {lab=vss}
N 940 1440 1040 1440 {lab=vdd}
N 940 1600 1040 1600 {lab=vss}
N 940 1520 1140 1520 {}
N 1140 1520 1140 1460 {}
N 1140 1460 1240 1460 {}
N 1240 1460 1240 1490 {}
N 1240 1460 1520 1460 {}
N 1520 1460 1520 1490 {}
N 1240 1520 1340 1520 {lab=vss}
N 1520 1520 1620 1520 {lab=vdd}
N 1240 1550 1240 1580 {}
N 1240 1580 1520 1580 {}
N 1520 1550 1520 1580 {}
N 1520 1580 1720 1580 {}
N 1720 1440 1740 1440 {}
N 1720 1440 1720 1580 {}
N 1720 1580 1720 1600 {}
N 1720 1600 1740 1600 {}
N 1780 1350 1780 1410 {lab=vdd}
N 1780 1470 1780 1520 {lab=dnb}
N 1780 1520 1780 1570 {lab=dnb}
N 1780 1630 1780 1700 {lab=vss}
N 1780 1440 1880 1440 {lab=vdd}
N 1780 1600 1880 1600 {lab=vss}
N 1780 1520 1920 1520 {lab=dnb}
N 1920 1520 2160 1520 {lab=dnb}
N 1920 1520 1920 1460 {lab=dnb}
N 1920 1460 1940 1460 {lab=dnb}
N 1980 1350 1980 1430 {lab=vdd}
N 1980 1460 2100 1460 {lab=vdd}
N 1980 1490 1980 1500 {lab=vdd}
N 1980 1500 2100 1500 {lab=vdd}
N 2100 1500 2100 1460 {lab=vdd}
N 2100 1460 2100 1350 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPAR L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1 lab=vdd}
T {series pull-up,
arms when input low} 265 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPRR L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 100 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 220 100 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNRR L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {reset discharges arm} 265 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPBR L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=l5 lab=vdd}
T {restores dynamic node on reset} 665 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNER L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 620 100 0 1 {name=l7 lab=vss}
T {clock on top, no charge sharing} 665 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNAR L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=vss}
C {devices/lab_wire.sym} 860 50 0 0 {name=l9 lab=hold_ref}
C {sky130_fd_pr/pfet_01v8.sym} 920 -30 0 0 {name=MPIR L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 130 0 0 {name=MNIR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l11 lab=vss}
T {buffers the dynamic node} 960 58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -30 0 0 {name=MPSR L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 130 0 0 {name=MNSR L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -30 0 0 {name=MPOR L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 130 0 0 {name=MNOR L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l15 lab=vss}
T {drives 70 fF of PMOS switch gates
plus wire} 1800 58 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 520 0 0 {name=l16 lab=hold_ref}
C {sky130_fd_pr/pfet_01v8.sym} 920 440 0 0 {name=MPJR L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=MNJR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l18 lab=vss}
T {second buffer for
the complement path} 960 528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 520 0 0 {name=MNTR L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l20 lab=vss}
T {always-on gate, matches one inverter delay} 1140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MPTR L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 440 0 0 {name=MPCR L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 440 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MNCR L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l24 lab=vss}
T {complement output, sized
against O for aligned edges} 1800 528 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 350 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 240 700 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MPG1 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 440 0 0 {name=l27 lab=hold_ref}
C {devices/lab_pin.sym} 420 440 0 1 {name=l28 lab=vdd}
T {reset NOR on the dynamic nodes,
shortest loop} 470 478 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 0 0 {name=MPG2 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 540 0 0 {name=l29 lab=hold_div}
C {devices/lab_pin.sym} 420 540 0 1 {name=l30 lab=vdd}
C {devices/lab_wire.sym} 580 590 0 0 {name=l31 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MNG1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 640 0 0 {name=l32 lab=hold_ref}
C {devices/lab_pin.sym} 420 640 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 640 0 0 {name=MNG2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 640 0 0 {name=l34 lab=hold_div}
C {devices/lab_pin.sym} 760 640 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 0 880 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPAD L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l38 lab=vdd}
T {series pull-up,
arms when input low} 265 992 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MPRD L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l39 lab=rst}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MNRD L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l41 lab=vss}
T {reset discharges arm} 265 1192 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPBD L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l42 lab=vdd}
T {restores dynamic node on reset} 665 992 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MNED L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l43 lab=div}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l44 lab=vss}
T {clock on top, no charge sharing} 665 1092 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MNAD L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l45 lab=vss}
C {devices/lab_wire.sym} 860 1050 0 0 {name=l46 lab=hold_div}
C {sky130_fd_pr/pfet_01v8.sym} 920 970 0 0 {name=MPID L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 1130 0 0 {name=MNID L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l48 lab=vss}
T {buffers the dynamic node} 960 1058 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 970 0 0 {name=MPSD L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1130 0 0 {name=MNSD L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 970 0 0 {name=MPOD L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 970 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1130 0 0 {name=MNOD L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1130 0 1 {name=l52 lab=vss}
T {drives 12 fF of NMOS switch gates,
the dummy and wire} 1800 1058 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 990 0 0 {name=MPLD L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dummy PMOS gates slow dn and dnb toward the up edges,
6 um centres the pump offset over vi} 1960 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 860 1700 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l55 lab=hold_div}
C {sky130_fd_pr/pfet_01v8.sym} 920 1440 0 0 {name=MPJD L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 1600 0 0 {name=MNJD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1600 0 1 {name=l57 lab=vss}
T {second buffer for
the complement path} 960 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1520 0 0 {name=MNTD L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1520 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1340 1520 0 1 {name=l59 lab=vss}
T {always-on gate, matches one inverter delay} 1140 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1520 0 0 {name=MPTD L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1520 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1620 1520 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1440 0 0 {name=MPCD L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1440 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1600 0 0 {name=MNCD L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1600 0 1 {name=l63 lab=vss}
T {complement output, sized
against O for aligned edges} 1800 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1460 0 0 {name=MPLB L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 1000 0 0 {name=p2 lab=div}
C {devices/opin.sym} 2160 50 0 0 {name=p3 lab=up}
C {devices/opin.sym} 2160 1050 0 0 {name=p4 lab=dn}
C {devices/opin.sym} 2160 520 0 0 {name=p5 lab=upb}
C {devices/opin.sym} 2160 1520 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} 0 -120 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 270 0 1 {name=p8 lab=vss}
