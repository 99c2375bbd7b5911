v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC COUPLING} -120 -340 0 0 0.4 0.4 {}
T {SELF-BIASED INVERTER} 200 -340 0 0 0.4 0.4 {}
T {OUTPUT INVERTER} 700 -340 0 0 0.4 0.4 {}
N -200 -260 860 -260 {lab=vdd}
N -200 260 860 260 {lab=vss}
N -200 120 40 120 {lab=in}
N 40 120 40 90 {lab=in}
N 40 30 40 0 {}
N 40 0 160 0 {}
N 160 -160 160 160 {}
N 160 -160 420 -160 {}
N 160 160 420 160 {}
N 160 -60 280 -60 {}
N 280 -60 280 -30 {}
N 280 30 280 60 {lab=mid}
N 280 60 460 60 {lab=mid}
N 460 -260 460 -190 {lab=vdd}
N 460 -130 460 130 {lab=mid}
N 460 190 460 260 {lab=vss}
N 460 0 760 0 {lab=mid}
N 760 -160 760 160 {lab=mid}
N 800 -260 800 -190 {lab=vdd}
N 800 -130 800 130 {lab=out}
N 800 190 800 260 {lab=vss}
N 800 0 1140 0 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 60 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, 25 ns with R1, droop about 0.2 V} -160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 0 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l1 lab=vss}
T {about 50 k, biases at the trip point} 175 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -160 0 0 {name=MP1 L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 460 -160 500 -160 {lab=vdd}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MN1 L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 160 500 160 {lab=vss}
C {devices/lab_pin.sym} 500 160 0 1 {name=l3 lab=vss}
T {2x Lmin, limits idle crowbar current} 470 -50 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 620 0 0 0 {name=l4 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 780 -160 0 0 {name=MP2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 -160 840 -160 {lab=vdd}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 160 840 160 {lab=vss}
C {devices/lab_pin.sym} 840 160 0 1 {name=l6 lab=vss}
T {drives 10 fF, keeps the buffer non-inverting} 810 -50 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 120 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1140 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -260 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 260 0 1 {name=p4 lab=vss}
