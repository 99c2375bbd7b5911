v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {10 kohm, length from the measured end resistance} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=vp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=vss}
T {1.1 pF ripple capacitor} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 lab=vi}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 lab=vss}
T {20 pF integral capacitor} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT1 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l8 lab=vi}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=preset}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=vss}
T {preset gate, wide for 0.5 us settling at ss} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MT2 L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l12 lab=vi}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=presetb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l15 lab=vdd}
T {lvt, conducts at 0.9 V, 2x MT1} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 lab=presetb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=preset}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vdd}
T {preset inverter, min L} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l20 lab=presetb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 lab=preset}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l23 lab=vss}
T {preset inverter, min L} 1040 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vi}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=preset}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
