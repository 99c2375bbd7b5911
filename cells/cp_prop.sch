v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE CURRENT} 0 -220 0 0 0.4 0.4 {}
T {BIAS DIODES} 1420 -220 0 0 0.4 0.4 {}
T {TRIM GATES} 2200 -220 0 0 0.4 0.4 {}
T {OUTPUT BRANCH} 3460 -220 0 0 0.4 0.4 {}
T {PARK FOLLOWER} 4420 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 300 0 1 {name=MB1 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l1 lab=vss}
T {5 uA unit, L=1 for lambda} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 470 0 0 {name=MB2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l3 lab=vss}
T {replica of MS3 at the diode density} 1690 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MB4 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l4 lab=vss}
T {25 uA into the PMOS diode} 1790 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 120 0 0 {name=MB5 L=1 W=8.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l5 lab=vdd}
T {lvt, L=1 for lambda,
W=8.5 centres up and down at 0.9 V} 1790 103 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MB3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7 lab=vdd}
T {replica of MS4 at the diode density} 1790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -60 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -60 0 1 {name=l8 lab=vdd}
T {enable inverter, min L} 3610 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 60 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 60 0 1 {name=l9 lab=vss}
T {enable inverter, min L} 3530 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 120 0 0 {name=MP1 L=1 W=8 nf=1 mult=21 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3680 120 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 3720 120 0 1 {name=l11 lab=vdd}
T {105 uA, always on} 3730 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 120 0 0 {name=MP4 L=1 W=8 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3880 120 0 0 {name=l12 lab=gp0}
C {devices/lab_pin.sym} 3920 120 0 1 {name=l13 lab=vdd}
T {35 uA, trim0} 3930 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 120 0 0 {name=MP5 L=1 W=8 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4080 120 0 0 {name=l14 lab=gp1}
C {devices/lab_pin.sym} 4120 120 0 1 {name=l15 lab=vdd}
T {125 uA, trim1} 4130 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 480 0 0 {name=MN1 L=1 W=1.5 nf=1 mult=21 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 480 0 0 {name=l16 lab=nref}
C {devices/lab_pin.sym} 3720 480 0 1 {name=l17 lab=vss}
T {105 uA, always on} 3730 512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 480 0 0 {name=MN4 L=1 W=1.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 480 0 0 {name=l18 lab=gn0}
C {devices/lab_pin.sym} 3920 480 0 1 {name=l19 lab=vss}
T {35 uA, trim0} 3930 512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 480 0 0 {name=MN5 L=1 W=1.5 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 480 0 0 {name=l20 lab=gn1}
C {devices/lab_pin.sym} 4120 480 0 1 {name=l21 lab=vss}
T {125 uA, trim1} 4130 512 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MS4 L=0.5 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l22 lab=vdd}
T {source switch, nominal VT and L = 0.5 for low leakage at 125 C} 4010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 600 0 0 {name=MS3 L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 3920 600 0 1 {name=l24 lab=vss}
T {sink switch, 3 mV at 260 uA} 4010 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 240 0 0 {name=MP2 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 240 0 0 {name=l25 lab=upb}
C {devices/lab_pin.sym} 3820 240 0 1 {name=l26 lab=vdd}
T {up switch, lvt conducts
at vp = 0.45 V} 3610 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 240 0 1 {name=MP3 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4060 240 0 1 {name=l27 lab=up}
C {devices/lab_pin.sym} 4020 240 0 0 {name=l28 lab=vdd}
T {same as MP2, steers to the park node} 4110 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 360 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 360 0 0 {name=l29 lab=dn}
C {devices/lab_pin.sym} 3820 360 0 1 {name=l30 lab=vss}
T {down switch, min L for fast edges} 3530 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 360 0 1 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4060 360 0 1 {name=l31 lab=dnb}
C {devices/lab_pin.sym} 4020 360 0 0 {name=l32 lab=vss}
T {same as MN2, steers to the park node} 4110 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4860 140 0 0 {name=MK3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4880 140 0 1 {name=l33 lab=vdd}
T {lvt load keeps MK1 saturated at vp = 1.35 V} 4970 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 140 0 1 {name=MK4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 140 0 0 {name=l34 lab=vdd}
T {matches MK3} 4510 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 300 0 1 {name=MK1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l35 lab=vp}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l36 lab=vss}
T {lvt pair reaches vp = 0.45 V} 4960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4660 300 0 0 {name=MK2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 300 0 1 {name=l37 lab=vss}
T {matches MK1} 4690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 470 0 0 {name=MK5 L=1 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 470 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 4780 470 0 1 {name=l39 lab=vss}
T {40 uA, covers 12% up and down difference} 4870 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 330 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, holds park through a pulse} 4455 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2410 140 0 0 {name=MG01 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2430 80 0 1 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 2430 140 0 1 {name=l41 lab=vdd}
T {static pass, small} 2440 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2610 140 0 0 {name=MG02 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2590 140 0 0 {name=l42 lab=trim0}
C {devices/lab_pin.sym} 2630 140 0 1 {name=l43 lab=vdd}
T {min size pull-up} 2640 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2610 440 0 0 {name=MG03 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2590 440 0 0 {name=l44 lab=trim0}
C {devices/lab_pin.sym} 2630 440 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2630 500 0 1 {name=l46 lab=nref}
T {static pass, small} 2640 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2410 440 0 0 {name=MG04 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2430 440 0 1 {name=l47 lab=vss}
T {min size pull-down} 2440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 60 0 0 {name=MG05 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 60 0 1 {name=l48 lab=vdd}
T {trim inverter} 2280 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 180 0 0 {name=MG06 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 180 0 1 {name=l49 lab=vss}
T {trim inverter} 2280 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 140 0 0 {name=MG11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 80 0 1 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 3080 140 0 1 {name=l51 lab=vdd}
T {static pass, small} 3090 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 140 0 0 {name=MG12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 140 0 0 {name=l52 lab=trim1}
C {devices/lab_pin.sym} 3280 140 0 1 {name=l53 lab=vdd}
T {min size pull-up} 3290 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 440 0 0 {name=MG13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 440 0 0 {name=l54 lab=trim1}
C {devices/lab_pin.sym} 3280 440 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3280 500 0 1 {name=l56 lab=nref}
T {static pass, small} 3290 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 440 0 0 {name=MG14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 440 0 1 {name=l57 lab=vss}
T {min size pull-down} 3090 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 60 0 0 {name=MG15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 60 0 1 {name=l58 lab=vdd}
T {trim inverter} 2930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 180 0 0 {name=MG16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l59 lab=vss}
T {trim inverter} 2930 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 420 0 1 {name=MT1 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 420 340 0 1 {name=l61 lab=ibias}
T {ibias input diode} 300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MT2 L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l62 lab=vss}
T {10 uA amplifier tail} 630 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 260 0 0 {name=MA1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 260 0 1 {name=l63 lab=vss}
T {lvt pair, inputs near 1 V} 530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 260 0 1 {name=MA2 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 260 0 0 {name=l64 lab=vss}
T {matches MA1} 770 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 100 0 1 {name=MA3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 100 0 0 {name=l65 lab=vdd}
T {mirror load} 350 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MA4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 100 0 1 {name=l66 lab=vdd}
T {matches MA3} 730 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 140 2 1 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {1.2 pF to vdd, 60 deg at 41 uA bias} 895 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 60 0 0 {name=MV L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 60 0 0 {name=l67 lab=vg}
C {devices/lab_pin.sym} 100 60 0 1 {name=l68 lab=vdd}
T {reference current into RR1 to RR4} 190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 60 0 0 {name=MV2 L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l69 lab=vg}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l70 lab=vdd}
T {copy of MV into MB1} 1510 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -40 0 0 {name=RS1 L=16.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l71 lab=vss}
T {degeneration, 0.1 V} 215 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -40 0 0 {name=RS2 L=16.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l72 lab=vss}
T {matches RS1} 1515 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 320 0 0 {name=RR1 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 320 0 0 {name=l73 lab=vss}
T {four copies of the loop filter resistor} 215 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 410 0 0 {name=RR2 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 410 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 500 0 0 {name=RR3 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 590 0 0 {name=RR4 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 590 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 120 0 0 {name=RD1 L=337.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l77 lab=vss}
T {vref = 5/9 vdd} 1215 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 340 0 0 {name=RD2 L=422.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 470 0 0 {name=MD1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l79 lab=ibias}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l80 lab=vss}
T {opens the divider when ibias is off} 1190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 290 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {filters supply noise above 2 MHz} 875 325 0 0 0.2 0.2 {}
T {Iref is 5/9 vdd over four copies of the filter resistor and holds Ip R over the resistor corner. Trim 01 (28 units, 140 uA nominal) serves the high mode and 10 (46 units, 230 uA) the low mode} 0 760 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -60 700 0 0 {name=l82 lab=vss}
C {devices/lab_wire.sym} 300 260 0 0 {name=l83 lab=vr}
C {devices/lab_wire.sym} 760 180 0 0 {name=l84 lab=vg}
C {devices/lab_wire.sym} 1000 260 0 0 {name=l85 lab=vref}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l86 lab=nref}
C {devices/lab_pin.sym} 1760 220 0 1 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 2190 120 0 0 {name=l88 lab=trim0}
C {devices/lab_pin.sym} 2690 200 0 1 {name=l89 lab=gp0}
C {devices/lab_pin.sym} 2690 380 0 1 {name=l90 lab=gn0}
C {devices/lab_pin.sym} 2840 120 0 0 {name=l91 lab=trim1}
C {devices/lab_pin.sym} 3340 200 0 1 {name=l92 lab=gp1}
C {devices/lab_pin.sym} 3340 380 0 1 {name=l93 lab=gn1}
C {devices/lab_pin.sym} 3440 0 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 3880 300 0 1 {name=l95 lab=vp}
C {devices/lab_wire.sym} 4280 300 0 0 {name=l96 lab=park}
N -60 -120 100 -120 {lab=vdd}
N 100 -120 520 -120 {lab=vdd}
N 520 -120 720 -120 {lab=vdd}
N 720 -120 880 -120 {lab=vdd}
N 880 -120 1100 -120 {lab=vdd}
N 1100 -120 1500 -120 {lab=vdd}
N 1500 -120 1700 -120 {lab=vdd}
N 1700 -120 2270 -120 {lab=vdd}
N 2270 -120 2630 -120 {lab=vdd}
N 2630 -120 2920 -120 {lab=vdd}
N 2920 -120 3280 -120 {lab=vdd}
N 3280 -120 3520 -120 {lab=vdd}
N 3520 -120 3920 -120 {lab=vdd}
N 3920 -120 4680 -120 {lab=vdd}
N 4680 -120 4880 -120 {lab=vdd}
N -60 700 100 700 {lab=vss}
N 100 700 420 700 {lab=vss}
N 420 700 620 700 {lab=vss}
N 620 700 860 700 {lab=vss}
N 860 700 1100 700 {lab=vss}
N 1100 700 1600 700 {lab=vss}
N 1600 700 2270 700 {lab=vss}
N 2270 700 2430 700 {lab=vss}
N 2430 700 2920 700 {lab=vss}
N 2920 700 3080 700 {lab=vss}
N 3080 700 3520 700 {lab=vss}
N 3520 700 3920 700 {lab=vss}
N 3920 700 4440 700 {lab=vss}
N 4440 700 4780 700 {lab=vss}
N 100 -120 100 -70 {lab=vdd}
N 100 -10 100 30 {}
N 100 90 100 260 {lab=vr}
N 100 260 100 290 {lab=vr}
N 100 260 300 260 {lab=vr}
N 300 260 480 260 {lab=vr}
N 100 350 100 380 {}
N 100 440 100 470 {}
N 100 530 100 560 {}
N 100 620 100 700 {lab=vss}
N 520 -120 520 70 {lab=vdd}
N 720 -120 720 70 {lab=vdd}
N 560 100 580 100 {}
N 580 100 680 100 {}
N 580 100 580 160 {}
N 520 160 580 160 {}
N 520 130 520 160 {}
N 520 160 520 230 {}
N 720 130 720 180 {lab=vg}
N 720 180 720 230 {lab=vg}
N 720 180 760 180 {lab=vg}
N 760 180 880 180 {lab=vg}
N 880 170 880 180 {lab=vg}
N 880 -120 880 110 {lab=vdd}
N 520 290 520 340 {}
N 720 290 720 340 {}
N 520 340 620 340 {}
N 620 340 720 340 {}
N 620 340 620 390 {}
N 460 420 500 420 {lab=ibias}
N 500 420 580 420 {lab=ibias}
N 500 370 500 420 {lab=ibias}
N 420 370 500 370 {lab=ibias}
N 420 370 420 390 {lab=ibias}
N 420 340 420 370 {lab=ibias}
N 420 450 420 700 {lab=vss}
N 620 450 620 700 {lab=vss}
N 760 260 860 260 {lab=vref}
N 860 260 1000 260 {lab=vref}
N 1000 260 1100 260 {lab=vref}
N 860 320 860 700 {lab=vss}
N 1100 -120 1100 90 {lab=vdd}
N 1100 150 1100 260 {lab=vref}
N 1100 260 1100 310 {lab=vref}
N 1100 370 1100 440 {}
N 1100 500 1100 700 {lab=vss}
N 1500 -120 1500 -70 {lab=vdd}
N 1500 -10 1500 30 {}
N 1500 90 1500 160 {lab=nref}
N 1500 160 1500 240 {lab=nref}
N 1440 160 1500 160 {lab=nref}
N 1500 240 1500 270 {lab=nref}
N 1500 240 1560 240 {lab=nref}
N 1560 240 1560 300 {lab=nref}
N 1540 300 1560 300 {lab=nref}
N 1560 300 1660 300 {lab=nref}
N 1500 330 1500 380 {}
N 1700 330 1700 380 {}
N 1500 380 1600 380 {}
N 1600 380 1700 380 {}
N 1600 380 1600 440 {}
N 1600 500 1600 700 {lab=vss}
N 1700 -120 1700 -30 {lab=vdd}
N 1700 30 1700 90 {}
N 1640 120 1660 120 {lab=vbp}
N 1640 120 1640 190 {lab=vbp}
N 1640 190 1700 190 {lab=vbp}
N 1700 150 1700 190 {lab=vbp}
N 1700 190 1700 220 {lab=vbp}
N 1700 220 1700 270 {lab=vbp}
N 1700 220 1760 220 {lab=vbp}
N 2270 -120 2270 30 {lab=vdd}
N 2270 90 2270 120 {}
N 2270 120 2270 150 {}
N 2270 210 2270 700 {lab=vss}
N 2230 60 2230 120 {lab=trim0}
N 2230 120 2230 180 {lab=trim0}
N 2190 120 2230 120 {lab=trim0}
N 2270 120 2370 120 {}
N 2370 120 2370 140 {}
N 2370 140 2390 140 {}
N 2370 140 2370 440 {}
N 2370 440 2390 440 {}
N 2430 80 2430 110 {lab=vbp}
N 2630 -120 2630 110 {lab=vdd}
N 2430 170 2430 200 {lab=gp0}
N 2430 200 2630 200 {lab=gp0}
N 2630 170 2630 200 {lab=gp0}
N 2630 200 2690 200 {lab=gp0}
N 2430 380 2430 410 {lab=gn0}
N 2430 380 2630 380 {lab=gn0}
N 2630 380 2630 410 {lab=gn0}
N 2630 380 2690 380 {lab=gn0}
N 2630 470 2630 500 {lab=nref}
N 2430 470 2430 700 {lab=vss}
N 2920 -120 2920 30 {lab=vdd}
N 2920 90 2920 120 {}
N 2920 120 2920 150 {}
N 2920 210 2920 700 {lab=vss}
N 2880 60 2880 120 {lab=trim1}
N 2880 120 2880 180 {lab=trim1}
N 2840 120 2880 120 {lab=trim1}
N 2920 120 3020 120 {}
N 3020 120 3020 140 {}
N 3020 140 3040 140 {}
N 3020 140 3020 440 {}
N 3020 440 3040 440 {}
N 3080 80 3080 110 {lab=vbp}
N 3280 -120 3280 110 {lab=vdd}
N 3080 170 3080 200 {lab=gp1}
N 3080 200 3280 200 {lab=gp1}
N 3280 170 3280 200 {lab=gp1}
N 3280 200 3340 200 {lab=gp1}
N 3080 380 3080 410 {lab=gn1}
N 3080 380 3280 380 {lab=gn1}
N 3280 380 3280 410 {lab=gn1}
N 3280 380 3340 380 {lab=gn1}
N 3280 470 3280 500 {lab=nref}
N 3080 470 3080 700 {lab=vss}
N 3520 -120 3520 -90 {lab=vdd}
N 3520 -30 3520 0 {}
N 3520 0 3520 30 {}
N 3520 90 3520 700 {lab=vss}
N 3480 -60 3480 0 {lab=en}
N 3480 0 3480 60 {lab=en}
N 3440 0 3480 0 {lab=en}
N 3520 0 3880 0 {}
N 3920 -120 3920 -30 {lab=vdd}
N 3920 30 3920 60 {}
N 3720 60 3920 60 {}
N 3920 60 4120 60 {}
N 3720 60 3720 90 {}
N 3920 60 3920 90 {}
N 4120 60 4120 90 {}
N 3720 150 3720 180 {}
N 3920 150 3920 180 {}
N 4120 150 4120 180 {}
N 3720 180 3820 180 {}
N 3820 180 3920 180 {}
N 3920 180 4020 180 {}
N 4020 180 4120 180 {}
N 3820 180 3820 210 {}
N 4020 180 4020 210 {}
N 3820 270 3820 300 {lab=vp}
N 3820 300 3820 330 {lab=vp}
N 3820 300 3880 300 {lab=vp}
N 4020 270 4020 300 {lab=park}
N 4020 300 4020 330 {lab=park}
N 3820 390 3820 420 {}
N 4020 390 4020 420 {}
N 3720 420 3820 420 {}
N 3820 420 3920 420 {}
N 3920 420 4020 420 {}
N 4020 420 4120 420 {}
N 3720 420 3720 450 {}
N 3920 420 3920 450 {}
N 4120 420 4120 450 {}
N 3720 510 3720 540 {}
N 3920 510 3920 540 {}
N 4120 510 4120 540 {}
N 3720 540 3920 540 {}
N 3920 540 4120 540 {}
N 3920 540 3920 570 {}
N 3920 630 3920 700 {lab=vss}
N 4020 300 4280 300 {lab=park}
N 4280 300 4440 300 {lab=park}
N 4440 300 4620 300 {lab=park}
N 4620 300 4640 300 {lab=park}
N 4440 360 4440 700 {lab=vss}
N 4680 -120 4680 110 {lab=vdd}
N 4880 -120 4880 110 {lab=vdd}
N 4680 170 4680 220 {lab=park}
N 4680 220 4680 270 {lab=park}
N 4620 220 4680 220 {lab=park}
N 4620 220 4620 300 {lab=park}
N 4720 140 4820 140 {}
N 4820 140 4840 140 {}
N 4820 140 4820 200 {}
N 4820 200 4880 200 {}
N 4880 170 4880 200 {}
N 4880 200 4880 270 {}
N 4680 330 4680 400 {}
N 4880 330 4880 400 {}
N 4680 400 4780 400 {}
N 4780 400 4880 400 {}
N 4780 400 4780 440 {}
N 4780 500 4780 700 {lab=vss}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=dnb}
C {devices/opin.sym} -260 260 0 0 {name=p5 lab=vp}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -200 420 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -260 460 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -260 500 0 0 {name=p11 lab=vss}
