v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPU1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=up_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=up}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNU1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=up_n}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=up}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {one inverter delay closes each path} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPV1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=dn_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=dn}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MNV1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=dn_n}
C {devices/lab_pin.sym} 20 450 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 420 0 0 {name=l15 lab=dn}
C {devices/lab_pin.sym} 20 420 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNU L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 lab=sink_up}
C {devices/lab_pin.sym} 420 330 0 0 {name=l18 lab=up_only}
C {devices/lab_pin.sym} 380 300 0 0 {name=l19 lab=up}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {up high, dn low} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MNUD L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l21 lab=up_only}
C {devices/lab_pin.sym} 420 450 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 420 0 0 {name=l23 lab=dn_n}
C {devices/lab_pin.sym} 420 420 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MND L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 lab=sink_dn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l26 lab=dn_only}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 lab=dn}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
T {dn high, up low} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MNDU L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 0 {name=l29 lab=dn_only}
C {devices/lab_pin.sym} 620 450 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 420 0 0 {name=l31 lab=up_n}
C {devices/lab_pin.sym} 620 420 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 150 0 0 {name=R1 L=7.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 120 0 0 {name=l33 lab=ramp}
C {devices/lab_pin.sym} 400 180 0 0 {name=l34 lab=sink_up}
C {devices/lab_pin.sym} 380 150 0 0 {name=l35 lab=vss}
T {UP-only discharge, about 7.7 k} 300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 150 0 0 {name=R2 L=9.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 120 0 0 {name=l186 lab=ramp}
C {devices/lab_pin.sym} 520 180 0 0 {name=l187 lab=sink_dn}
C {devices/lab_pin.sym} 500 150 0 0 {name=l188 lab=vss}
T {DN-only discharge, about 9.7 k: DN reaches the window sooner than UP for the same offset} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 0 {name=l36 lab=ramp}
C {devices/lab_pin.sym} 700 180 0 0 {name=l37 lab=vss}
T {window time constant with R1 or R2} 730 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPRL L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l39 lab=low_p}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l40 lab=up}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l41 lab=vdd}
T {slow restore while up equals dn, stretches the set pulse, L = 1.0 each} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MPRL2 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l42 lab=low_p}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l43 lab=ramp}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l44 lab=dn}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPRH L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l47 lab=high_p}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l48 lab=up_n}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MPRH2 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l50 lab=high_p}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l51 lab=ramp}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l52 lab=dn_n}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPRLb L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l190 lab=low_pb}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l191 lab=dn}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=MPRL2b L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l193 lab=low_pb}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l194 lab=ramp}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l195 lab=up}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l196 lab=vdd}
T {each restore stack and its mirror, so that neither edge order leaves a charged middle node on the ramp} 400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPRHb L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l198 lab=high_pb}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l199 lab=dn_n}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=MPRH2b L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l201 lab=high_pb}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l202 lab=ramp}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l203 lab=up_n}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPT1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l55 lab=late}
C {devices/lab_pin.sym} 980 0 0 0 {name=l56 lab=ramp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l58 lab=late}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 980 120 0 0 {name=l60 lab=ramp}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l61 lab=vss}
T {ramp threshold detector} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 0 {name=l63 lab=held_p}
C {devices/lab_pin.sym} -20 700 0 0 {name=l64 lab=clear}
C {devices/lab_pin.sym} 20 700 0 0 {name=l65 lab=vdd}
T {set-reset latch} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MPL2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l66 lab=held_p}
C {devices/lab_pin.sym} 20 850 0 0 {name=l67 lab=held}
C {devices/lab_pin.sym} -20 820 0 0 {name=l68 lab=held_n}
C {devices/lab_pin.sym} 20 820 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l70 lab=held}
C {devices/lab_pin.sym} 20 970 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} -20 940 0 0 {name=l72 lab=clear}
C {devices/lab_pin.sym} 20 940 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 940 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 910 0 0 {name=l74 lab=held}
C {devices/lab_pin.sym} 220 970 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 180 940 0 0 {name=l76 lab=held_n}
C {devices/lab_pin.sym} 220 940 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MPL3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 420 730 0 0 {name=l79 lab=held_np}
C {devices/lab_pin.sym} 380 700 0 0 {name=l80 lab=late}
C {devices/lab_pin.sym} 420 700 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 820 0 0 {name=MPL4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 0 {name=l82 lab=held_np}
C {devices/lab_pin.sym} 420 850 0 0 {name=l83 lab=held_n}
C {devices/lab_pin.sym} 380 820 0 0 {name=l84 lab=held}
C {devices/lab_pin.sym} 420 820 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 940 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 910 0 0 {name=l86 lab=held_n}
C {devices/lab_pin.sym} 420 970 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 380 940 0 0 {name=l88 lab=late}
C {devices/lab_pin.sym} 420 940 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 940 0 0 {name=MNL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 0 {name=l90 lab=held_n}
C {devices/lab_pin.sym} 620 970 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 580 940 0 0 {name=l92 lab=held}
C {devices/lab_pin.sym} 620 940 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MPQ L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 820 730 0 0 {name=l95 lab=out_of_window}
C {devices/lab_pin.sym} 780 700 0 0 {name=l96 lab=held_n}
C {devices/lab_pin.sym} 820 700 0 0 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 790 0 0 {name=l98 lab=out_of_window}
C {devices/lab_pin.sym} 820 850 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 780 820 0 0 {name=l100 lab=held_n}
C {devices/lab_pin.sym} 820 820 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPF1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l103 lab=f1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l104 lab=out_of_window}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l105 lab=vdd}
T {TSPC flop, samples at clk rise} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MPF2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l106 lab=f1}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l107 lab=fx}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l108 lab=clk}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l110 lab=fx}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l112 lab=out_of_window}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPF3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l115 lab=fy}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l116 lab=clk}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MNF2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l118 lab=fy}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l119 lab=f2}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l120 lab=fx}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=MNF3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l122 lab=f2}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l124 lab=clk}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPF4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l127 lab=seen_n}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l128 lab=fy}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MNF4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l130 lab=seen_n}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l131 lab=f3}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l132 lab=clk}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MNF5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l134 lab=f3}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l136 lab=fy}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPK1 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l139 lab=clk_1}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l140 lab=clk}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=MNK1 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l142 lab=clk_1}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l144 lab=clk}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l145 lab=vss}
T {clear pulse length} 640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPK2 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l147 lab=clk_2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l148 lab=clk_1}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=MNK2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1290 0 0 {name=l150 lab=clk_2}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l152 lab=clk_1}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPK3 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l155 lab=clk_3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l156 lab=clk_2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1320 0 0 {name=MNK3 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1290 0 0 {name=l158 lab=clk_3}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l160 lab=clk_2}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPN1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l163 lab=c1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l164 lab=clk}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l165 lab=vdd}
T {clear on clk fall once seen} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=MPN2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l166 lab=c1}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l167 lab=c2}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l168 lab=seen_n}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l169 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=MPN3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l170 lab=c2}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l171 lab=clear}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l172 lab=clk_3}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l173 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l174 lab=clear}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l176 lab=clk}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1320 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1290 0 0 {name=l178 lab=clear}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l180 lab=seen_n}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=MNN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 0 {name=l182 lab=clear}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l184 lab=clk_3}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l185 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=out_of_window}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vss}
