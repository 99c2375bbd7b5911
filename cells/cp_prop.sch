v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB1 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1 lab=nref}
C {devices/lab_pin.sym} 20 630 0 0 {name=l2 lab=sb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l3 lab=nref}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {5 uA unit, L=1 for lambda} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MB2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l5 lab=sb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l8 lab=vss}
T {replica of MS3 at the diode density} 240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB4 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=sb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=nref}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {25 uA into the PMOS diode} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB5 L=1 W=8.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=tb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vdd}
T {lvt, L=1 for lambda, W=8.5 centres up and down at 0.9 V} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MB3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l18 lab=tb}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l20 lab=vdd}
T {replica of MS4 at the diode density} 240 -210 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP1 L=1 W=8 nf=1 mult=21 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 lab=sp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l30 lab=np}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=vdd}
T {105 uA, always on} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP4 L=1 W=8 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l33 lab=sp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l34 lab=np}
C {devices/lab_pin.sym} 780 0 0 0 {name=l35 lab=gp0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
T {35 uA, trim0} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP5 L=1 W=8 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l37 lab=sp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l38 lab=np}
C {devices/lab_pin.sym} 980 0 0 0 {name=l39 lab=gp1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l40 lab=vdd}
T {125 uA, trim1} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN1 L=1 W=1.5 nf=1 mult=21 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 lab=nn}
C {devices/lab_pin.sym} 620 630 0 0 {name=l42 lab=sn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l43 lab=nref}
C {devices/lab_pin.sym} 620 600 0 0 {name=l44 lab=vss}
T {105 uA, always on} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN4 L=1 W=1.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l45 lab=nn}
C {devices/lab_pin.sym} 820 630 0 0 {name=l46 lab=sn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l47 lab=gn0}
C {devices/lab_pin.sym} 820 600 0 0 {name=l48 lab=vss}
T {35 uA, trim0} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN5 L=1 W=1.5 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l49 lab=nn}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l50 lab=sn}
C {devices/lab_pin.sym} 980 600 0 0 {name=l51 lab=gn1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l52 lab=vss}
T {125 uA, trim1} 1040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MS4 L=0.5 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l54 lab=sp}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l55 lab=enb}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l56 lab=vdd}
T {source switch, nominal VT and L = 0.5 for low leakage at 125 C} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MS3 L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l57 lab=sn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 780 800 0 0 {name=l59 lab=en}
C {devices/lab_pin.sym} 820 800 0 0 {name=l60 lab=vss}
T {sink switch, 3 mV at 260 uA} 840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MP2 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l61 lab=np}
C {devices/lab_pin.sym} 620 230 0 0 {name=l62 lab=vp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l63 lab=upb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 lab=vdd}
T {up switch, lvt conducts at vp = 0.45 V} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP3 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 lab=np}
C {devices/lab_pin.sym} 820 230 0 0 {name=l66 lab=park}
C {devices/lab_pin.sym} 780 200 0 0 {name=l67 lab=up}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 lab=vdd}
T {same as MP2, steers to the park node} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l69 lab=vp}
C {devices/lab_pin.sym} 620 430 0 0 {name=l70 lab=nn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l71 lab=dn}
C {devices/lab_pin.sym} 620 400 0 0 {name=l72 lab=vss}
T {down switch, min L for fast edges} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l73 lab=park}
C {devices/lab_pin.sym} 820 430 0 0 {name=l74 lab=nn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l75 lab=dnb}
C {devices/lab_pin.sym} 820 400 0 0 {name=l76 lab=vss}
T {same as MN2, steers to the park node} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MK3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l78 lab=k1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l79 lab=k1}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l80 lab=vdd}
T {lvt load keeps MK1 saturated at vp = 1.35 V} 2840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MK4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l82 lab=park}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l83 lab=k1}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l84 lab=vdd}
T {matches MK3} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 300 0 0 {name=MK1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l85 lab=k1}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l86 lab=kt}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l87 lab=vp}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l88 lab=vss}
T {lvt pair reaches vp = 0.45 V} 2840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 300 0 0 {name=MK2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l89 lab=park}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l90 lab=kt}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l91 lab=park}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l92 lab=vss}
T {matches MK1} 3040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=MK5 L=1 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 0 0 {name=l93 lab=kt}
C {devices/lab_pin.sym} 2920 630 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l95 lab=ibias}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l96 lab=vss}
T {40 uA, covers 12% up and down difference} 2940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 200 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 170 0 0 {name=l97 lab=park}
C {devices/lab_pin.sym} 3200 230 0 0 {name=l98 lab=vss}
T {1 pF, holds park through a pulse} 3240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MG01 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l99 lab=vbp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l100 lab=gp0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l101 lab=t0b}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l102 lab=vdd}
T {static pass, small} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MG02 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l104 lab=gp0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l105 lab=trim0}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l106 lab=vdd}
T {min size pull-up} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MG03 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l107 lab=gn0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l108 lab=nref}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l109 lab=trim0}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l110 lab=vss}
T {static pass, small} 1640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MG04 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l111 lab=gn0}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l113 lab=t0b}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l114 lab=vss}
T {min size pull-down} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MG05 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l116 lab=t0b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l117 lab=trim0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l118 lab=vdd}
T {trim inverter} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MG06 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l119 lab=t0b}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l121 lab=trim0}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l122 lab=vss}
T {trim inverter} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MG11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l123 lab=vbp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l124 lab=gp1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l125 lab=t1b}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l126 lab=vdd}
T {static pass, small} 2240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MG12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l128 lab=gp1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l129 lab=trim1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l130 lab=vdd}
T {min size pull-up} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MG13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l131 lab=gn1}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l132 lab=nref}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l133 lab=trim1}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l134 lab=vss}
T {static pass, small} 2240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MG14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l135 lab=gn1}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l137 lab=t1b}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l138 lab=vss}
T {min size pull-down} 2440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MG15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l140 lab=t1b}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l141 lab=trim1}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l142 lab=vdd}
T {trim inverter} 2640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MG16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l143 lab=t1b}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l145 lab=trim1}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l146 lab=vss}
T {trim inverter} 2640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MT1 L=1 W=1.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l147 lab=ibias}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l149 lab=ibias}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l150 lab=vss}
T {ibias input diode} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MT2 L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l151 lab=ot}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l153 lab=ibias}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l154 lab=vss}
T {10 uA amplifier tail} 240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=MA1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l155 lab=om}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l156 lab=ot}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l157 lab=vr}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l158 lab=vss}
T {lvt pair, inputs near 1 V} 440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1100 0 0 {name=MA2 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l159 lab=vg}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l160 lab=ot}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l161 lab=vref}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l162 lab=vss}
T {matches MA1} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MA3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 420 830 0 0 {name=l164 lab=om}
C {devices/lab_pin.sym} 380 800 0 0 {name=l165 lab=om}
C {devices/lab_pin.sym} 420 800 0 0 {name=l166 lab=vdd}
T {mirror load} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MA4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 620 830 0 0 {name=l168 lab=vg}
C {devices/lab_pin.sym} 580 800 0 0 {name=l169 lab=om}
C {devices/lab_pin.sym} 620 800 0 0 {name=l170 lab=vdd}
T {matches MA3} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l171 lab=vg}
C {devices/lab_pin.sym} 800 830 0 0 {name=l172 lab=vdd}
T {1.2 pF to vdd, 60 deg at 41 uA bias} 840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MV L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l173 lab=sv}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l174 lab=vr}
C {devices/lab_pin.sym} 980 800 0 0 {name=l175 lab=vg}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l176 lab=vdd}
T {reference current into RR1 to RR4} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MV2 L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l177 lab=sv2}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l178 lab=nref}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l179 lab=vg}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l180 lab=vdd}
T {copy of MV into MB1} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 500 0 0 {name=RS1 L=16.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l182 lab=sv}
C {devices/lab_pin.sym} 980 500 0 0 {name=l183 lab=vss}
T {degeneration, 0.1 V} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 500 0 0 {name=RS2 L=16.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l185 lab=sv2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l186 lab=vss}
T {matches RS1} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1100 0 0 {name=RR1 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l187 lab=vr}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l188 lab=r1}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l189 lab=vss}
T {four copies of the loop filter resistor} 1040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1100 0 0 {name=RR2 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l190 lab=r1}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l191 lab=r2}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1100 0 0 {name=RR3 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l193 lab=r2}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l194 lab=r3}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1100 0 0 {name=RR4 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l196 lab=r3}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 800 0 0 {name=RD1 L=337.76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l200 lab=vref}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l201 lab=vss}
T {vref = 5/9 vdd} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1100 0 0 {name=RD2 L=422.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l202 lab=vref}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l203 lab=rd}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MD1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l205 lab=rd}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l207 lab=ibias}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l208 lab=vss}
T {opens the divider when ibias is off} 1840 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l209 lab=vref}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l210 lab=vss}
T {filters supply noise above 2 MHz} 2040 1090 0 0 0.2 0.2 {}
T {Iref is 5/9 vdd over four copies of the filter resistor and holds Ip R over the resistor corner. Trim 01 (150 uA) serves the high mode and 10 (230 uA) the low mode} 0 850 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
