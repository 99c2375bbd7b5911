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
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l78 lab=vcm_gate}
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
T {VCM NOISE FILTER} 1360 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 300 0 0 {name=R3 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l201 lab=filter_in}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l202 lab=vcm_filter}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l203 lab=vss}
T {200 kohm, with C2 a 90 kHz low-pass on the core flicker that MV1 copies into vcm} 1440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l204 lab=vcm_filter}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l205 lab=vdd}
T {8.8 pF to vdd, so a supply step does not move the VSG of MV1} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MX1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l206 lab=filter_in}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l207 lab=p1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l208 lab=ready}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MX2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l210 lab=p1}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l211 lab=filter_in}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l212 lab=ready_b}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l213 lab=vdd}
T {R3 to p1 once the coarse charge ends} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l214 lab=vcm_gate}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l215 lab=p1}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l216 lab=hold}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l218 lab=p1}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l219 lab=vcm_gate}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l220 lab=run}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l221 lab=vdd}
T {MV1 on p1 during the hold} 2040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MG3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l222 lab=vcm_gate}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l223 lab=vcm_filter}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l224 lab=run}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MG4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l226 lab=vcm_filter}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l227 lab=vcm_gate}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l228 lab=hold}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l229 lab=vdd}
T {MV1 on C2 afterwards, wide because its channel noise reaches the gate unfiltered} 1640 690 0 0 0.2 0.2 {}
T {C2 is charged in two steps so that p1 never carries it. A diode on a resistor takes C2 from vdd to near the p1 level, and a replica of the mirror then sets it to that level. MV1 runs from p1 until both steps are done. Every switch is a transmission gate, because a PMOS with its body at vdd is nearly off at the p1 level.} 1440 840 0 0 0.2 0.2 {}
T {C2 PRECHARGE} 1360 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MC1 L=1 W=5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l231 lab=charge}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l232 lab=charge}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l233 lab=vdd}
T {12x MP2 at about 12x its current} 1440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1100 0 0 {name=R5 L=3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l234 lab=charge}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l235 lab=charge_sink}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l236 lab=vss}
T {1.9 kohm, about 300 uA, C2 near p1 in 50 ns} 1640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MC2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l237 lab=charge_sink}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l238 lab=charge_off}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l239 lab=ready_b}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MC3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l241 lab=charge_off}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l243 lab=en}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l244 lab=vss}
T {on only between en and ready} 2040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MC4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l245 lab=vcm_filter}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l246 lab=charge}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l247 lab=ready_b}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MC5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l249 lab=charge}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l250 lab=vcm_filter}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l251 lab=ready}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l252 lab=vdd}
T {diode onto C2 until ready} 1640 1290 0 0 0.2 0.2 {}
T {C2 REPLICA} 1360 1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1560 0 0 {name=MR1 L=1 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1420 1590 0 0 {name=l254 lab=replica_n}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l255 lab=p1}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l256 lab=vdd}
T {2 mirror units, 50 uA, so p1 keeps its start-up time} 1440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=MR2 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l257 lab=replica_n}
C {devices/lab_pin.sym} 1620 1590 0 0 {name=l258 lab=replica_off}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l259 lab=replica_n}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l260 lab=vss}
T {2x MN1 as a diode} 1640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MR3 L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l261 lab=replica_p}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l262 lab=replica_off}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l263 lab=replica_n}
C {devices/lab_pin.sym} 1820 1560 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1560 0 0 {name=MR4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l265 lab=replica_off}
C {devices/lab_pin.sym} 2020 1590 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 1980 1560 0 0 {name=l267 lab=hold}
C {devices/lab_pin.sym} 2020 1560 0 0 {name=l268 lab=vss}
T {replica off after the hold} 2040 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=MR5 L=1 W=4.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l270 lab=replica_p}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l271 lab=replica_p}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l272 lab=vdd}
T {2 mirror units at 50 uA, so the VSG of p1. W is 4% short to make up for the lower drain voltages of MR1 and MR3} 1440 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=MR6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l273 lab=vcm_filter}
C {devices/lab_pin.sym} 1620 1790 0 0 {name=l274 lab=replica_p}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l275 lab=hold}
C {devices/lab_pin.sym} 1620 1760 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=MR7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l277 lab=replica_p}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l278 lab=vcm_filter}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l279 lab=run}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l280 lab=vdd}
T {replica onto C2 until run} 1840 1750 0 0 0.2 0.2 {}
T {STEP TIMING} 1360 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 2000 0 0 {name=R4 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l281 lab=en}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l282 lab=en_rc}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l283 lab=vss}
T {with C3, ready about 120 ns after en rises} 1440 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2000 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l284 lab=en_rc}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l285 lab=vss}
T {1.8 pF} 1640 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l286 lab=en_rc}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l288 lab=enb}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l289 lab=vss}
T {clears the delay at once when en falls} 1840 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l290 lab=vdd}
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l291 lab=ready_b}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l292 lab=en_rc}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l293 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=MH2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l294 lab=ready_b}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l296 lab=en_rc}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MH3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l299 lab=ready}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l300 lab=ready_b}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l301 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=MH4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l302 lab=ready}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l304 lab=ready_b}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l305 lab=vss}
T {inverters, min L} 2040 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 2400 0 0 {name=R6 L=165 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l306 lab=ready}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l307 lab=ready_rc}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l308 lab=vss}
T {with C4, run about 200 ns after ready} 1440 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l309 lab=ready_rc}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l310 lab=vss}
T {1.8 pF} 1640 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l311 lab=ready_rc}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l313 lab=enb}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l314 lab=vss}
T {clears the delay at once when en falls} 1840 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=MH5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2570 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 1420 2630 0 0 {name=l316 lab=hold}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l317 lab=ready_rc}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l318 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=MH6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 0 {name=l319 lab=hold}
C {devices/lab_pin.sym} 1620 2630 0 0 {name=l320 lab=vss}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l321 lab=ready_rc}
C {devices/lab_pin.sym} 1620 2600 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=MH7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=l324 lab=run}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l325 lab=hold}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=l326 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2600 0 0 {name=MH8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 0 {name=l327 lab=run}
C {devices/lab_pin.sym} 2020 2630 0 0 {name=l328 lab=vss}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l329 lab=hold}
C {devices/lab_pin.sym} 2020 2600 0 0 {name=l330 lab=vss}
T {inverters, min L} 2040 2590 0 0 0.2 0.2 {}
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
