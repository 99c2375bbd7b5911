v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=dg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=dg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {mirror input, 12.5 uA/um} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=dg}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {40:1, 1 mA tail} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {gain near 3 into 800 ohm} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {matched to M3, offset comes from the gate bias} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 0 0 0 {name=R1 L=1.94 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=cm}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=vss}
T {350 ohm, output common mode near 1.15 V for latch headroom} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 0 0 0 {name=R2 L=2.37 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l20 lab=cm}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vss}
T {800 ohm} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 0 0 0 {name=R3 L=2.37 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l23 lab=cm}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l24 lab=out_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=vss}
T {800 ohm} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l26 lab=in_p}
C {devices/lab_pin.sym} 0 280 0 0 {name=l27 lab=gp}
T {150 fF, 0.9 of the swing reaches the gate, bottom plate on the gate side to keep the tank load} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 0 {name=l28 lab=in_n}
C {devices/lab_pin.sym} 300 280 0 0 {name=l29 lab=gn}
T {matched to C1} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 250 0 0 {name=R4 L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 600 280 0 0 {name=l31 lab=gp}
C {devices/lab_pin.sym} 580 250 0 0 {name=l32 lab=vss}
T {20 kohm, corner near 50 MHz, recovers from a tank common-mode step in tens of ns} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 250 0 0 {name=R5 L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l33 lab=ref}
C {devices/lab_pin.sym} 900 280 0 0 {name=l34 lab=gn}
C {devices/lab_pin.sym} 880 250 0 0 {name=l35 lab=vss}
T {matched to R4} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 250 0 0 {name=R6 L=3.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l36 lab=ibias}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l37 lab=ref}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l38 lab=vss}
T {2.2 kohm, 55 mV gate offset at 25 uA, holds out_p high at rest} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 0 {name=R7 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l39 lab=ref}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l40 lab=dg}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l41 lab=vss}
T {6 kohm, lifts the gate bias to about 1.0 V} 1540 190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=vss}
