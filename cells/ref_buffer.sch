v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=in}
T {0.5 pF, 25 ns with R1, droop about 0.2 V} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
T {about 50 k, biases at the trip point} 230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=gate}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN1 L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 420 150 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 380 120 0 0 {name=l12 lab=gate}
C {devices/lab_pin.sym} 420 120 0 0 {name=l13 lab=vss}
T {2x Lmin, limits idle crowbar current} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 620 150 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l20 lab=mid}
C {devices/lab_pin.sym} 620 120 0 0 {name=l21 lab=vss}
T {drives 10 fF, keeps the buffer non-inverting} 640 50 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vss}
