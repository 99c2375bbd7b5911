v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB1 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 630 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {5 uA unit, L=1 for lambda} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MB2 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l6 lab=sp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
T {source switch, nominal VT and L = 0.5 for low leakage at 125 C} 240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MB3 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l10 lab=spr}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l12 lab=vdd}
T {half of MB2, always on} 1440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} 220 430 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 180 400 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 220 400 0 0 {name=l16 lab=vss}
T {static pass, small} 240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l17 lab=gn}
C {devices/lab_pin.sym} 220 630 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l19 lab=enb}
C {devices/lab_pin.sym} 220 600 0 0 {name=l20 lab=vss}
T {min size, sink off} 240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
T {enable inverter, min L} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 lab=enb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {enable inverter, min L} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP1 L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 lab=sp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l30 lab=np}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=vdd}
T {60 uA, lvt keeps vbp in the amplifier range} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=np}
C {devices/lab_pin.sym} 620 230 0 0 {name=l34 lab=vi}
C {devices/lab_pin.sym} 580 200 0 0 {name=l35 lab=upb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
T {up switch, lvt conducts at vi = 0.5 V} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l37 lab=np}
C {devices/lab_pin.sym} 820 230 0 0 {name=l38 lab=park}
C {devices/lab_pin.sym} 780 200 0 0 {name=l39 lab=up}
C {devices/lab_pin.sym} 820 200 0 0 {name=l40 lab=vdd}
T {same as MP2, steers to the park node} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 lab=vi}
C {devices/lab_pin.sym} 620 430 0 0 {name=l42 lab=nn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 lab=dn}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 lab=vss}
T {down switch, min L for fast edges} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l45 lab=park}
C {devices/lab_pin.sym} 820 430 0 0 {name=l46 lab=nn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l47 lab=dnb}
C {devices/lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
T {same as MN2, steers to the park node} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN1 L=1 W=1.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 lab=nn}
C {devices/lab_pin.sym} 620 630 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l51 lab=gn}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 lab=vss}
T {60 uA} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MK3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l54 lab=k1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l55 lab=k1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l56 lab=vdd}
T {lvt load keeps MK1 saturated at vi = 1.3 V} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MK4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l58 lab=park}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l59 lab=k1}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l60 lab=vdd}
T {matches MK3} 2640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=MK1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l61 lab=k1}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l62 lab=kt}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l63 lab=vi}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l64 lab=vss}
T {follower, same pair as the replica amplifier} 2440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=MK2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l65 lab=park}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l66 lab=kt}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l67 lab=park}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l68 lab=vss}
T {matches MK1} 2640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MK5 L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l69 lab=kt}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l71 lab=ibias}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l72 lab=vss}
T {10 uA, covers the pump mismatch} 2540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=CK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l73 lab=park}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l74 lab=vss}
T {0.5 pF, holds park through a pulse} 2840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MR1 L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l75 lab=spr}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l76 lab=npr}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l78 lab=vdd}
T {half of MP1} 1440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MR2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l79 lab=npr}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l80 lab=x}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l82 lab=vdd}
T {on-switch replica} 1440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l84 lab=nnr}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l86 lab=vss}
T {on-switch replica} 1440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MR4 L=1 W=1.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l87 lab=nnr}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l89 lab=ibias}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l90 lab=vss}
T {half of MN1} 1440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MA3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l92 lab=a1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l93 lab=a1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l94 lab=vdd}
T {lvt load keeps MA1 saturated at vi = 1.3 V} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MA4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l96 lab=vbp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l97 lab=a1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l98 lab=vdd}
T {matches MA3} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MA1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l99 lab=a1}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l100 lab=tail}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l101 lab=x}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l102 lab=vss}
T {lvt pair reaches vi = 0.5 V} 1840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MA2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l103 lab=vbp}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l104 lab=tail}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l105 lab=vi}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l106 lab=vss}
T {matches MA1} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MA5 L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l107 lab=tail}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l109 lab=ibias}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l110 lab=vss}
T {10 uA tail, recovers vbp after enable} 1940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l112 lab=x}
T {Miller compensation, about 1 pF} 2240 190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vi}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
