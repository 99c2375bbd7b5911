v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MREF L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {mirror input, 25 uA} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MTAIL L=0.3 W=4 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 220 330 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 lab=vss}
T {tail, 160 x the mirror input} 240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=MINP L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l9 lab=lo_n}
C {devices/lab_pin.sym} 420 180 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 380 150 0 0 {name=l11 lab=in_p}
C {devices/lab_pin.sym} 420 150 0 0 {name=l12 lab=vss}
T {lvt keeps tail in saturation at low input CM} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=MINN L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l13 lab=lo_p}
C {devices/lab_pin.sym} 620 180 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 580 150 0 0 {name=l15 lab=in_n}
C {devices/lab_pin.sym} 620 150 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 -150 0 0 {name=RLN1 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l18 lab=lo_n}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l19 lab=vss}
T {two in parallel, m= is ignored} 430 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 0 0 0 {name=RLN2 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l21 lab=lo_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -150 0 0 {name=RLP1 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l24 lab=lo_p}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=RLP2 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l27 lab=lo_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=lo_p}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=lo_n}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vss}
