v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {mirror input, 12.5 uA/um} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {40:1, 1 mA tail} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {1.5x wider side, sets built-in offset} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {narrow side, 25 fF input budget} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 0 0 0 {name=R1 L=1.94 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=cm}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=vss}
T {350 ohm, output common mode near 1.15 V for latch headroom} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 0 0 0 {name=R2 L=2.37 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l20 lab=cm}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vss}
T {800 ohm, gain near 3} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 0 0 0 {name=R3 L=2.37 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l23 lab=cm}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l24 lab=out_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=vss}
T {800 ohm} 1840 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=vss}
