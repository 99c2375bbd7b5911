v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -40 -400 0 0 0.4 0.4 {}
T {START-UP} 240 -400 0 0 0.4 0.4 {}
T {CORE} 1280 -400 0 0 0.4 0.4 {}
T {OUTPUT MIRRORS} 1760 -400 0 0 0.4 0.4 {}
T {VCM} 3440 -400 0 0 0.4 0.4 {}
N -160 -320 3940 -320 {lab=vdd}
N -160 320 3940 320 {lab=vss}
N -160 -20 -20 -20 {lab=en}
N -20 -220 -20 180 {lab=en}
N 20 -320 20 -250 {lab=vdd}
N 20 -190 20 150 {lab=enb}
N 20 210 20 320 {lab=vss}
N 20 -20 240 -20 {lab=enb}
N 240 -220 240 180 {lab=enb}
N 280 -320 280 -250 {lab=vdd}
N 280 -190 280 150 {}
N 280 210 280 320 {lab=vss}
N 280 80 800 80 {}
N 480 80 480 180 {}
N 480 180 500 180 {}
N 540 150 540 120 {lab=p1}
N 540 210 540 320 {lab=vss}
N 800 80 800 150 {}
N 800 210 800 320 {lab=vss}
N 840 180 860 180 {lab=n1}
N 860 180 860 60 {lab=n1}
N 860 60 1300 60 {lab=n1}
N 1080 150 1080 60 {lab=n1}
N 1080 210 1080 320 {lab=vss}
N 1300 -320 1300 -250 {lab=vdd}
N 1300 -190 1300 150 {lab=n1}
N 1300 210 1300 320 {lab=vss}
N 1340 180 1520 180 {lab=n1}
N 1360 180 1360 120 {lab=n1}
N 1360 120 1300 120 {lab=n1}
N 1340 -220 1520 -220 {lab=p1}
N 1500 -220 1500 -160 {lab=p1}
N 1500 -160 1560 -160 {lab=p1}
N 1560 -320 1560 -250 {lab=vdd}
N 1560 -190 1560 150 {lab=p1}
N 1560 210 1560 230 {}
N 1560 290 1560 320 {lab=vss}
N 1560 -110 3460 -110 {lab=p1}
N 1800 -320 1800 -250 {lab=vdd}
N 1800 -190 1800 -110 {lab=p1}
N 2020 -220 2020 -110 {lab=p1}
N 2060 -320 2060 -250 {lab=vdd}
N 2060 -190 2060 -150 {lab=ib_vco}
N 2060 -150 2100 -150 {lab=ib_vco}
N 2260 -220 2260 -110 {lab=p1}
N 2300 -320 2300 -250 {lab=vdd}
N 2300 -190 2300 -150 {lab=ib_divbuf}
N 2300 -150 2340 -150 {lab=ib_divbuf}
N 2500 -220 2500 -110 {lab=p1}
N 2540 -320 2540 -250 {lab=vdd}
N 2540 -190 2540 -150 {lab=ib_cmldiv}
N 2540 -150 2580 -150 {lab=ib_cmldiv}
N 2740 -220 2740 -110 {lab=p1}
N 2780 -320 2780 -250 {lab=vdd}
N 2780 -190 2780 -150 {lab=ib_out}
N 2780 -150 2820 -150 {lab=ib_out}
N 2980 -220 2980 -110 {lab=p1}
N 3020 -320 3020 -250 {lab=vdd}
N 3020 -190 3020 -150 {lab=ib_cpp}
N 3020 -150 3060 -150 {lab=ib_cpp}
N 3220 -220 3220 -110 {lab=p1}
N 3260 -320 3260 -250 {lab=vdd}
N 3260 -190 3260 -150 {lab=ib_cpi}
N 3260 -150 3300 -150 {lab=ib_cpi}
N 3460 -220 3460 -110 {lab=p1}
N 3500 -320 3500 -250 {lab=vdd}
N 3500 -190 3500 -30 {lab=vcm}
N 3500 30 3500 150 {}
N 3460 180 3440 180 {}
N 3440 180 3440 100 {}
N 3440 100 3500 100 {}
N 3500 210 3500 320 {lab=vss}
N 3500 -140 4060 -140 {lab=vcm}
N 3900 -140 3900 -30 {lab=vcm}
N 3900 30 3900 320 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -220 60 -220 {lab=vdd}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l1 lab=vdd}
T {enable inverter, min L} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 180 60 180 {lab=vss}
C {devices/lab_pin.sym} 60 180 0 1 {name=l2 lab=vss}
T {enable inverter, min L} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -220 0 0 {name=MS2 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 -220 320 -220 {lab=vdd}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=vdd}
T {weak pull-up, about 1 uA} 290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 180 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 180 320 180 {lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l4 lab=vss}
T {min size, holds start-up off} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 120 0 1 {name=l5 lab=p1}
N 540 180 580 180 {lab=vss}
C {devices/lab_pin.sym} 580 180 0 1 {name=l6 lab=vss}
T {narrow, start-up kick only} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 180 0 1 {name=MS3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 180 760 180 {lab=vss}
C {devices/lab_pin.sym} 760 180 0 0 {name=l7 lab=vss}
T {releases start-up once n1 is up} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 180 0 0 {name=ME2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 180 0 0 {name=l8 lab=enb}
N 1080 180 1120 180 {lab=vss}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l9 lab=vss}
T {min L, core off} 1090 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -220 0 1 {name=MP1 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1300 -220 1260 -220 {lab=vdd}
C {devices/lab_pin.sym} 1260 -220 0 0 {name=l10 lab=vdd}
T {25 uA mirror unit} 1160 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 1 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 180 1260 180 {lab=vss}
C {devices/lab_pin.sym} 1260 180 0 0 {name=l11 lab=vss}
T {unit, L=1 for lambda} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -220 0 0 {name=MP2 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1560 -220 1600 -220 {lab=vdd}
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l12 lab=vdd}
T {25 uA mirror unit} 1570 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 180 0 0 {name=MN2 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 180 1600 180 {lab=vss}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l13 lab=vss}
T {4x MN1, K = 4} 1580 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 260 0 0 {name=R1 L=10.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l14 lab=vss}
T {5.5 kohm sets the 25 uA core} 1580 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -220 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l15 lab=en}
N 1800 -220 1840 -220 {lab=vdd}
C {devices/lab_pin.sym} 1840 -220 0 1 {name=l16 lab=vdd}
T {min L, mirrors off} 1810 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -220 0 0 {name=MO1 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2060 -220 2100 -220 {lab=vdd}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l17 lab=vdd}
T {25 uA out, matches MP2} 2070 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -220 0 0 {name=MO2 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2300 -220 2340 -220 {lab=vdd}
C {devices/lab_pin.sym} 2340 -220 0 1 {name=l18 lab=vdd}
T {25 uA out, matches MP2} 2310 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -220 0 0 {name=MO3 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2540 -220 2580 -220 {lab=vdd}
C {devices/lab_pin.sym} 2580 -220 0 1 {name=l19 lab=vdd}
T {25 uA out, matches MP2} 2550 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -220 0 0 {name=MO4 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2780 -220 2820 -220 {lab=vdd}
C {devices/lab_pin.sym} 2820 -220 0 1 {name=l20 lab=vdd}
T {25 uA out, matches MP2} 2790 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -220 0 0 {name=MO5 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3020 -220 3060 -220 {lab=vdd}
C {devices/lab_pin.sym} 3060 -220 0 1 {name=l21 lab=vdd}
T {25 uA out, matches MP2} 3030 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -220 0 0 {name=MO6 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3260 -220 3300 -220 {lab=vdd}
C {devices/lab_pin.sym} 3300 -220 0 1 {name=l22 lab=vdd}
T {25 uA out, matches MP2} 3270 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -220 0 0 {name=MV1 L=1 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3500 -220 3540 -220 {lab=vdd}
C {devices/lab_pin.sym} 3540 -220 0 1 {name=l23 lab=vdd}
T {100 uA into R2} 3510 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 0 0 0 {name=R2 L=4.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l24 lab=vss}
T {2.65 kohm, IR term rises with temperature} 3520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 180 0 0 {name=MV2 L=0.5 W=5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3500 180 3540 180 {lab=vss}
C {devices/lab_pin.sym} 3540 180 0 1 {name=l25 lab=vss}
T {wide, weak inversion VGS falls with temperature} 3520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
T {2.5 pF decoupling} 3920 50 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 140 -20 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 1220 60 0 0 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 1700 -110 0 0 {name=l28 sig_type=std_logic lab=p1}
C {devices/ipin.sym} -160 -20 0 0 {name=p1 lab=en}
C {devices/opin.sym} 2100 -150 0 0 {name=p2 lab=ib_vco}
C {devices/opin.sym} 2340 -150 0 0 {name=p3 lab=ib_divbuf}
C {devices/opin.sym} 2580 -150 0 0 {name=p4 lab=ib_cmldiv}
C {devices/opin.sym} 2820 -150 0 0 {name=p5 lab=ib_out}
C {devices/opin.sym} 3060 -150 0 0 {name=p6 lab=ib_cpp}
C {devices/opin.sym} 3300 -150 0 0 {name=p7 lab=ib_cpi}
C {devices/opin.sym} 4060 -140 0 0 {name=p8 lab=vcm}
C {devices/iopin.sym} -160 -320 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -160 320 0 1 {name=p10 lab=vss}
