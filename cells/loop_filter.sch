v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRESET} -40 -400 0 0 0.4 0.4 {}
T {INTEGRAL PATH} 700 -400 0 0 0.4 0.4 {}
T {PROPORTIONAL PATH} 1000 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l1 lab=vdd}
N 20 -200 60 -200 {lab=vdd}
T {preset inverter, min L} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 200 0 1 {name=l2 lab=vss}
N 20 200 60 200 {lab=vss}
T {preset inverter, min L} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MT2 L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=vdd}
N 280 0 320 0 {lab=vdd}
T {lvt, conducts at 0.9 V, 2x MT1} 100 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=MT1 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 0 0 0 {name=l4 lab=vss}
N 500 0 460 0 {lab=vss}
C {devices/lab_pin.sym} 580 0 0 1 {name=l5 lab=preset}
C {devices/lab_wire.sym} 420 80 0 0 {name=l6 sig_type=std_logic lab=vcm}
T {preset gate, wide for 0.5 us settling at ss} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
T {20 pF integral capacitor} 780 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -60 0 0 {name=C2 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
T {1.1 pF ripple capacitor} 1020 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -60 0 0 {name=R1 L=42.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l7 lab=vss}
T {10 kohm, length from the measured end resistance} 1220 20 0 0 0.2 0.2 {}
N -300 -320 1260 -320 {lab=vdd}
N -300 320 1260 320 {lab=vss}
N -300 0 -20 0 {lab=preset}
N -20 -200 -20 200 {lab=preset}
N 20 -320 20 -230 {lab=vdd}
N 20 -170 20 170 {}
N 20 230 20 320 {lab=vss}
N 20 0 240 0 {}
N 280 -30 280 -80 {lab=vi}
N 280 -80 500 -80 {lab=vi}
N 500 -200 500 -30 {lab=vi}
N 280 30 280 80 {lab=vcm}
N 280 80 500 80 {lab=vcm}
N 500 80 500 30 {lab=vcm}
N 540 0 580 0 {lab=preset}
N 500 -200 1600 -200 {lab=vi}
N 760 -200 760 -130 {lab=vi}
N 760 -70 760 320 {lab=vss}
N 1000 -120 1600 -120 {lab=vp}
N 1000 -120 1000 -90 {lab=vp}
N 1000 -30 1000 320 {lab=vss}
N 1200 -120 1200 -90 {lab=vp}
N 1200 -30 1200 80 {lab=vcm}
N 1200 80 1600 80 {lab=vcm}
C {devices/iopin.sym} 1600 -120 0 0 {name=p1 lab=vp}
C {devices/iopin.sym} 1600 -200 0 0 {name=p2 lab=vi}
C {devices/iopin.sym} 1600 80 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=preset}
C {devices/iopin.sym} -300 -320 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 320 0 1 {name=p6 lab=vss}
