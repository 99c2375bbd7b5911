v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -320 1000 -320 {lab=vdd}
N -100 320 1000 320 {lab=vss}
N 240 -320 240 -250 {lab=vdd}
N 440 -320 440 -250 {lab=vdd}
N 680 -320 680 -250 {lab=vdd}
N 880 -320 880 -250 {lab=vdd}
N 240 -190 240 -150 {lab=lo_n}
N 440 -190 440 -150 {lab=lo_n}
N 200 -150 440 -150 {lab=lo_n}
N 680 -190 680 -150 {lab=lo_p}
N 880 -190 880 -150 {lab=lo_p}
N 680 -150 1160 -150 {lab=lo_p}
N 340 -150 340 10 {lab=lo_n}
N 780 -150 780 10 {lab=lo_p}
N -100 40 300 40 {lab=in_p}
N 820 40 840 40 {lab=in_n}
N 340 70 340 120 {lab=tail}
N 340 120 780 120 {lab=tail}
N 780 70 780 120 {lab=tail}
N 560 120 560 170 {lab=tail}
N -100 140 140 140 {lab=ibias}
N 140 140 140 170 {lab=ibias}
N 140 140 200 140 {lab=ibias}
N 200 140 200 200 {lab=ibias}
N 180 200 520 200 {lab=ibias}
N 140 230 140 320 {lab=vss}
N 560 230 560 320 {lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 -220 0 0 {name=RLN1 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l1 lab=vss}
T {two in parallel, m= is ignored} 20 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 -220 0 0 {name=RLN2 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 680 -220 0 0 {name=RLP1 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -220 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 880 -220 0 0 {name=RLP2 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l5 lab=lo_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 40 0 0 {name=MINP L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 340 40 380 40 {lab=vss}
C {devices/lab_pin.sym} 380 40 0 1 {name=l6 lab=vss}
T {lvt keeps tail in saturation at low input CM} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 1 {name=MINN L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 780 40 740 40 {lab=vss}
C {devices/lab_pin.sym} 740 40 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 840 40 0 1 {name=l8 lab=in_n}
C {devices/lab_wire.sym} 480 120 0 0 {name=l9 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 1 {name=MREF L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 140 200 100 200 {lab=vss}
C {devices/lab_pin.sym} 100 200 0 0 {name=l10 lab=vss}
T {mirror input, 25 uA} 150 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MTAIL L=0.3 W=4 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 560 200 600 200 {lab=vss}
C {devices/lab_pin.sym} 600 200 0 1 {name=l11 lab=vss}
T {tail, 160 x the mirror input} 570 250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -100 80 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 1160 -150 0 0 {name=p3 lab=lo_p}
C {devices/opin.sym} 1160 -110 0 0 {name=p4 lab=lo_n}
C {devices/ipin.sym} -100 140 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -100 -320 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -100 320 0 1 {name=p7 lab=vss}
