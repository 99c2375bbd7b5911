v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPAR L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=arm_pR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {series pull-up, arms when input low} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPRR L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=arm_pR}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=armR}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=rst}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNRR L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=armR}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=rst}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
T {reset discharges arm} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPBR L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 lab=hold_ref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l15 lab=armR}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
T {restores dynamic node on reset} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MNER L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l17 lab=hold_ref}
C {devices/lab_pin.sym} 220 150 0 0 {name=l18 lab=evalR}
C {devices/lab_pin.sym} 180 120 0 0 {name=l19 lab=ref}
C {devices/lab_pin.sym} 220 120 0 0 {name=l20 lab=vss}
T {clock on top, no charge sharing} 240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MNAR L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l21 lab=evalR}
C {devices/lab_pin.sym} 220 270 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l23 lab=armR}
C {devices/lab_pin.sym} 220 240 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPIR L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l26 lab=setR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l27 lab=hold_ref}
C {devices/lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MNIR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l29 lab=setR}
C {devices/lab_pin.sym} 420 150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 120 0 0 {name=l31 lab=hold_ref}
C {devices/lab_pin.sym} 420 120 0 0 {name=l32 lab=vss}
T {buffers the dynamic node} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPSR L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l34 lab=earlyR}
C {devices/lab_pin.sym} 580 0 0 0 {name=l35 lab=setR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MNSR L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l37 lab=earlyR}
C {devices/lab_pin.sym} 620 150 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l39 lab=setR}
C {devices/lab_pin.sym} 620 120 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPOR L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l42 lab=up}
C {devices/lab_pin.sym} 780 0 0 0 {name=l43 lab=earlyR}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MNOR L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l45 lab=up}
C {devices/lab_pin.sym} 820 150 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 780 120 0 0 {name=l47 lab=earlyR}
C {devices/lab_pin.sym} 820 120 0 0 {name=l48 lab=vss}
T {drives 70 fF of PMOS switch gates plus wire} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MPJR L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 420 350 0 0 {name=l50 lab=twinR}
C {devices/lab_pin.sym} 380 320 0 0 {name=l51 lab=hold_ref}
C {devices/lab_pin.sym} 420 320 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MNJR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 0 {name=l53 lab=twinR}
C {devices/lab_pin.sym} 420 470 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 380 440 0 0 {name=l55 lab=hold_ref}
C {devices/lab_pin.sym} 420 440 0 0 {name=l56 lab=vss}
T {second buffer for the complement path} 440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MNTR L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l57 lab=twinR}
C {devices/lab_pin.sym} 620 350 0 0 {name=l58 lab=passR}
C {devices/lab_pin.sym} 580 320 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l60 lab=vss}
T {always-on gate, matches one inverter delay} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MPTR L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 0 {name=l61 lab=twinR}
C {devices/lab_pin.sym} 620 470 0 0 {name=l62 lab=passR}
C {devices/lab_pin.sym} 580 440 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 440 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MPCR L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 820 350 0 0 {name=l66 lab=upb}
C {devices/lab_pin.sym} 780 320 0 0 {name=l67 lab=passR}
C {devices/lab_pin.sym} 820 320 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MNCR L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 0 {name=l69 lab=upb}
C {devices/lab_pin.sym} 820 470 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 780 440 0 0 {name=l71 lab=passR}
C {devices/lab_pin.sym} 820 440 0 0 {name=l72 lab=vss}
T {complement output, sized against O for aligned edges} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPAD L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l74 lab=arm_pD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l75 lab=div}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l76 lab=vdd}
T {series pull-up, arms when input low} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MPRD L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l77 lab=arm_pD}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l78 lab=armD}
C {devices/lab_pin.sym} 980 120 0 0 {name=l79 lab=rst}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MNRD L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l81 lab=armD}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l83 lab=rst}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l84 lab=vss}
T {reset discharges arm} 1040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPBD L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l86 lab=hold_div}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l87 lab=armD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l88 lab=vdd}
T {restores dynamic node on reset} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MNED L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l89 lab=hold_div}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l90 lab=evalD}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l91 lab=div}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l92 lab=vss}
T {clock on top, no charge sharing} 1240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MNAD L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l93 lab=evalD}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l95 lab=armD}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPID L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l98 lab=setD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l99 lab=hold_div}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MNID L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l101 lab=setD}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l103 lab=hold_div}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l104 lab=vss}
T {buffers the dynamic node} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPSD L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l106 lab=earlyD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l107 lab=setD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MNSD L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l109 lab=earlyD}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l111 lab=setD}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPOD L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l114 lab=dn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l115 lab=earlyD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MNOD L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l117 lab=dn}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l119 lab=earlyD}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l120 lab=vss}
T {drives 12 fF of NMOS switch gates, the dummy and wire} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=MPJD L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l122 lab=twinD}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l123 lab=hold_div}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MNJD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l125 lab=twinD}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l127 lab=hold_div}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l128 lab=vss}
T {second buffer for the complement path} 1440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNTD L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l129 lab=twinD}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l130 lab=passD}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l132 lab=vss}
T {always-on gate, matches one inverter delay} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=MPTD L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l133 lab=twinD}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l134 lab=passD}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=MPCD L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l138 lab=dnb}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l139 lab=passD}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MNCD L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l141 lab=dnb}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l143 lab=passD}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l144 lab=vss}
T {complement output, sized against O for aligned edges} 1840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPG1 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 0 {name=l146 lab=rst_p}
C {devices/lab_pin.sym} -20 700 0 0 {name=l147 lab=hold_ref}
C {devices/lab_pin.sym} 20 700 0 0 {name=l148 lab=vdd}
T {reset NOR on the dynamic nodes, shortest loop} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MPG2 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l149 lab=rst_p}
C {devices/lab_pin.sym} 20 850 0 0 {name=l150 lab=rst}
C {devices/lab_pin.sym} -20 820 0 0 {name=l151 lab=hold_div}
C {devices/lab_pin.sym} 20 820 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MNG1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l153 lab=rst}
C {devices/lab_pin.sym} 20 970 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} -20 940 0 0 {name=l155 lab=hold_ref}
C {devices/lab_pin.sym} 20 940 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 940 0 0 {name=MNG2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 910 0 0 {name=l157 lab=rst}
C {devices/lab_pin.sym} 220 970 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 180 940 0 0 {name=l159 lab=hold_div}
C {devices/lab_pin.sym} 220 940 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 560 0 0 {name=MPLD L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1820 590 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l163 lab=dn}
C {devices/lab_pin.sym} 1820 560 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 560 0 0 {name=MPLB L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2020 590 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l167 lab=dnb}
C {devices/lab_pin.sym} 2020 560 0 0 {name=l168 lab=vdd}
T {dummy PMOS gates slow dn and dnb toward the up edges, 6 um centres the pump offset over vi} 1840 610 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=div}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vss}
