v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND SINK GATE} 0 -220 0 0 0.4 0.4 {}
T {OUTPUT BRANCH} 1060 -220 0 0 0.4 0.4 {}
T {PARK FOLLOWER} 1700 -220 0 0 0.4 0.4 {}
T {REPLICA BRANCH} 2620 -220 0 0 0.4 0.4 {}
T {REPLICA AMPLIFIER} 3060 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 470 0 0 {name=MB1 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 470 0 1 {name=l1 lab=vss}
T {5 uA unit, L=1 for lambda} 170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB2 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l2 lab=vdd}
T {source switch, nominal VT and L = 0.5 for low leakage at 125 C} 1310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 0 0 0 {name=MB3 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 2700 0 0 1 {name=l4 lab=vdd}
T {half of MB2, always on} 2790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 500 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 920 500 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 920 560 0 1 {name=l7 lab=ibias}
T {static pass, small} 1010 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 500 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 1 {name=l8 lab=vss}
T {min size, sink off} 690 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l9 lab=vdd}
T {enable inverter, min L} 450 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 60 0 1 {name=l10 lab=vss}
T {enable inverter, min L} 450 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 120 0 0 {name=MP1 L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l12 lab=vdd}
T {60 uA, lvt keeps vbp in the amplifier range} 1310 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 240 0 0 {name=MP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l13 lab=upb}
C {devices/lab_pin.sym} 1100 240 0 1 {name=l14 lab=vdd}
T {up switch, lvt conducts at vi = 0.5 V} 780 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 240 0 1 {name=MP3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l15 lab=up}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l16 lab=vdd}
T {same as MP2, steers to the park node} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 360 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l17 lab=dn}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l18 lab=vss}
T {down switch, min L for fast edges} 800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 360 0 1 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l19 lab=dnb}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l20 lab=vss}
T {same as MN2, steers to the park node} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 470 0 0 {name=MN1 L=1 W=1.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l21 lab=vss}
T {60 uA} 1310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 140 0 0 {name=MK3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2200 140 0 1 {name=l22 lab=vdd}
T {lvt load keeps MK1 saturated at vi = 1.3 V} 2290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 140 0 1 {name=MK4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 140 0 0 {name=l23 lab=vdd}
T {matches MK3} 1830 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 300 0 1 {name=MK1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2240 300 0 1 {name=l24 lab=vi}
C {devices/lab_pin.sym} 2200 300 0 0 {name=l25 lab=vss}
T {follower, same pair as the replica amplifier} 2280 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 300 0 0 {name=MK2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l26 lab=vss}
T {matches MK1} 2010 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 470 0 0 {name=MK5 L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 470 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l28 lab=vss}
T {10 uA, covers the pump mismatch} 2190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 330 0 0 {name=CK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, holds park through a pulse} 1775 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 120 0 0 {name=MR1 L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 120 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 2700 120 0 1 {name=l30 lab=vdd}
T {half of MP1} 2790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 240 0 0 {name=MR2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 240 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2700 240 0 1 {name=l32 lab=vdd}
T {on-switch replica} 2790 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 360 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 360 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2700 360 0 1 {name=l34 lab=vss}
T {on-switch replica} 2790 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 470 0 0 {name=MR4 L=1 W=1.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 470 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 2700 470 0 1 {name=l36 lab=vss}
T {half of MN1} 2790 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 140 0 1 {name=MA3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 140 0 0 {name=l37 lab=vdd}
T {lvt load keeps MA1 saturated at vi = 1.3 V} 2870 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 140 0 0 {name=MA4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3400 140 0 1 {name=l38 lab=vdd}
T {matches MA3} 3490 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 300 0 0 {name=MA1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 300 0 1 {name=l39 lab=vss}
T {lvt pair reaches vi = 0.5 V} 3210 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 300 0 1 {name=MA2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3440 300 0 1 {name=l40 lab=vi}
C {devices/lab_pin.sym} 3400 300 0 0 {name=l41 lab=vss}
T {matches MA1} 3480 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 470 0 0 {name=MA5 L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3260 470 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 3300 470 0 1 {name=l43 lab=vss}
T {10 uA tail, recovers vbp after enable} 3390 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 270 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 200 0 1 {name=l44 lab=vbp}
T {Miller compensation, about 1 pF} 2790 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -100 600 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l47 lab=vi}
C {devices/lab_pin.sym} 3480 220 0 1 {name=l48 lab=vbp}
C {devices/lab_wire.sym} 1600 300 0 0 {name=l49 lab=park}
C {devices/lab_wire.sym} 2860 300 0 0 {name=l50 lab=x}
N -100 -120 360 -120 {lab=vdd}
N 360 -120 1220 -120 {lab=vdd}
N 1220 -120 2000 -120 {lab=vdd}
N 2000 -120 2200 -120 {lab=vdd}
N 2200 -120 2700 -120 {lab=vdd}
N 2700 -120 3200 -120 {lab=vdd}
N 3200 -120 3400 -120 {lab=vdd}
N -100 600 80 600 {lab=vss}
N 80 600 360 600 {lab=vss}
N 360 600 680 600 {lab=vss}
N 680 600 1220 600 {lab=vss}
N 1220 600 1760 600 {lab=vss}
N 1760 600 2100 600 {lab=vss}
N 2100 600 2700 600 {lab=vss}
N 2700 600 3300 600 {lab=vss}
N 360 -120 360 -90 {lab=vdd}
N 360 -30 360 0 {}
N 360 0 360 30 {}
N 360 90 360 600 {lab=vss}
N 320 -60 320 0 {lab=en}
N 320 0 320 60 {lab=en}
N 220 0 320 0 {lab=en}
N 360 0 640 0 {}
N 640 0 1180 0 {}
N 640 0 640 500 {}
N 680 530 680 600 {lab=vss}
N 680 470 920 470 {}
N 920 470 1180 470 {}
N 920 530 920 560 {lab=ibias}
N 80 500 80 600 {lab=vss}
N -40 400 40 400 {lab=ibias}
N 40 400 40 470 {lab=ibias}
N 40 400 80 400 {lab=ibias}
N 80 400 80 440 {lab=ibias}
N 1220 -120 1220 -30 {lab=vdd}
N 1220 30 1220 90 {}
N 1220 150 1220 180 {}
N 1100 180 1220 180 {}
N 1220 180 1340 180 {}
N 1100 180 1100 210 {}
N 1340 180 1340 210 {}
N 1100 270 1100 300 {lab=vi}
N 1100 300 1100 330 {lab=vi}
N 1100 300 1160 300 {lab=vi}
N 1340 270 1340 300 {lab=park}
N 1340 300 1340 330 {lab=park}
N 1100 390 1100 420 {}
N 1340 390 1340 420 {}
N 1100 420 1220 420 {}
N 1220 420 1340 420 {}
N 1220 420 1220 440 {}
N 1220 500 1220 600 {lab=vss}
N 1340 300 1600 300 {lab=park}
N 1600 300 1760 300 {lab=park}
N 1760 300 1940 300 {lab=park}
N 1940 300 1960 300 {lab=park}
N 1760 360 1760 600 {lab=vss}
N 2000 -120 2000 110 {lab=vdd}
N 2200 -120 2200 110 {lab=vdd}
N 2000 170 2000 220 {lab=park}
N 2000 220 2000 270 {lab=park}
N 1940 220 2000 220 {lab=park}
N 1940 220 1940 300 {lab=park}
N 2040 140 2140 140 {}
N 2140 140 2160 140 {}
N 2140 140 2140 200 {}
N 2140 200 2200 200 {}
N 2200 170 2200 200 {}
N 2200 200 2200 270 {}
N 2000 330 2000 400 {}
N 2200 330 2200 400 {}
N 2000 400 2100 400 {}
N 2100 400 2200 400 {}
N 2100 400 2100 440 {}
N 2100 500 2100 600 {lab=vss}
N 2700 -120 2700 -30 {lab=vdd}
N 2700 30 2700 90 {}
N 2700 150 2700 210 {}
N 2700 270 2700 300 {lab=x}
N 2700 300 2700 330 {lab=x}
N 2700 390 2700 440 {}
N 2700 500 2700 600 {lab=vss}
N 2700 300 2860 300 {lab=x}
N 2860 300 3000 300 {lab=x}
N 3000 300 3160 300 {lab=x}
N 3000 200 3000 240 {lab=vbp}
N 3200 -120 3200 110 {lab=vdd}
N 3400 -120 3400 110 {lab=vdd}
N 3240 140 3260 140 {}
N 3260 140 3360 140 {}
N 3260 140 3260 200 {}
N 3200 200 3260 200 {}
N 3200 170 3200 200 {}
N 3200 200 3200 270 {}
N 3400 170 3400 220 {lab=vbp}
N 3400 220 3400 270 {lab=vbp}
N 3400 220 3480 220 {lab=vbp}
N 3200 330 3200 400 {}
N 3400 330 3400 400 {}
N 3200 400 3300 400 {}
N 3300 400 3400 400 {}
N 3300 400 3300 440 {}
N 3300 500 3300 600 {lab=vss}
C {devices/ipin.sym} -100 120 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -100 160 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -100 200 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} -100 240 0 0 {name=p4 lab=dnb}
C {devices/opin.sym} -160 280 0 0 {name=p5 lab=vi}
C {devices/ipin.sym} -40 400 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} 220 0 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -160 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -160 360 0 0 {name=p9 lab=vss}
