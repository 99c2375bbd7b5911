v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {unit, L=1 for lambda} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN2 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l6 lab=nr}
C {devices/lab_pin.sym} 180 300 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 lab=vss}
T {4x MN1, K = 4} 240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 420 0 0 {name=R1 L=10.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 390 0 0 {name=l9 lab=nr}
C {devices/lab_pin.sym} 220 450 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 200 420 0 0 {name=l11 lab=vss}
T {5.5 kohm sets the 25 uA core} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 20 100 0 0 {name=l15 lab=vdd}
T {25 uA mirror unit} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP2 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l17 lab=p1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 220 100 0 0 {name=l19 lab=vdd}
T {25 uA mirror unit} 240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l20 lab=p1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=xs}
C {devices/lab_pin.sym} 420 300 0 0 {name=l23 lab=vss}
T {narrow, start-up kick only} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MS2 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 0 {name=l25 lab=xs}
C {devices/lab_pin.sym} 580 100 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} 620 100 0 0 {name=l27 lab=vdd}
T {weak pull-up, about 1 uA} 640 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l28 lab=xs}
C {devices/lab_pin.sym} 620 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l31 lab=vss}
T {releases start-up once n1 is up} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l32 lab=xs}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=enb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l35 lab=vss}
T {min size, holds start-up off} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l37 lab=p1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 420 100 0 0 {name=l39 lab=vdd}
T {min L, mirrors off} 440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=ME2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l40 lab=n1}
C {devices/lab_pin.sym} 820 530 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 780 500 0 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 820 500 0 0 {name=l43 lab=vss}
T {min L, core off} 840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l47 lab=vdd}
T {enable inverter, min L} 1040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l51 lab=vss}
T {enable inverter, min L} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MO1 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l53 lab=ib_vco}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l54 lab=p1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l55 lab=vdd}
T {25 uA out, matches MP2} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MO2 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l57 lab=ib_divbuf}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l58 lab=p1}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l59 lab=vdd}
T {25 uA out, matches MP2} 240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MO3 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l61 lab=ib_cmldiv}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l62 lab=p1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l63 lab=vdd}
T {25 uA out, matches MP2} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MO4 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l65 lab=ib_out}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l66 lab=p1}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l67 lab=vdd}
T {25 uA out, matches MP2} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MO5 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l69 lab=ib_cpp}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l70 lab=p1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l71 lab=vdd}
T {25 uA out, matches MP2} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MO6 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l73 lab=ib_cpi}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l74 lab=p1}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l75 lab=vdd}
T {25 uA out, matches MP2} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MV1 L=1 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l78 lab=p1}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l79 lab=vdd}
T {100 uA into R2} 1440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 -80 0 0 {name=R2 L=4.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l80 lab=vcm}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l81 lab=nv}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l82 lab=vss}
T {2.65 kohm, IR term rises with temperature} 1460 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=MV2 L=0.5 W=5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l83 lab=nv}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l85 lab=nv}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l86 lab=vss}
T {wide, weak inversion VGS falls with temperature} 1440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -80 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -110 0 0 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 1600 -50 0 0 {name=l88 lab=vss}
T {2.5 pF decoupling} 1640 -90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ib_vco}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ib_divbuf}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_cmldiv}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_out}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_cpp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_cpi}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vcm}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
