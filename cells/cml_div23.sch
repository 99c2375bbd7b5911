v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, 25 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MTA L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {tail, 400 uA} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MC1A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=sA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {clock switch} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MC2A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=hA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=in_p}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {static, minimum} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MD1A L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=xn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=tn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=sA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {data pair, low vgs for headroom} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MD2A L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=xp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=tp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=sA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {matched to MD1} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MR1A L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=hA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {regeneration} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MR2A L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=xn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=xp}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=hA}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {matched to MR1} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 250 0 0 {name=RL1A L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 0 280 0 0 {name=l34 lab=xp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l35 lab=vss}
T {1.1 kohm, 0.44 V swing} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 250 0 0 {name=RL2A L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 300 280 0 0 {name=l37 lab=xn}
C {devices/lab_pin.sym} 280 250 0 0 {name=l38 lab=vss}
T {matched load} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=MFA L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l39 lab=xp}
C {devices/lab_pin.sym} 580 250 0 0 {name=l40 lab=mp}
C {devices/lab_pin.sym} 620 280 0 0 {name=l41 lab=fa}
C {devices/lab_pin.sym} 620 250 0 0 {name=l42 lab=vss}
T {over 2x data width, wins over t pair when m high} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MSA L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l43 lab=fa}
C {devices/lab_pin.sym} 880 250 0 0 {name=l44 lab=p}
C {devices/lab_pin.sym} 920 280 0 0 {name=l45 lab=sA}
C {devices/lab_pin.sym} 920 250 0 0 {name=l46 lab=vss}
T {p enables the swallow} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MTB L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l47 lab=tB}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l48 lab=ibias}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l50 lab=vss}
T {tail, 400 uA} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MC1B L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l51 lab=sB}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l52 lab=in_p}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l53 lab=tB}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l54 lab=vss}
T {clock switch} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=MC2B L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l55 lab=hB}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l56 lab=in_n}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l57 lab=tB}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l58 lab=vss}
T {static, minimum} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 250 0 0 {name=MD1B L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l59 lab=tn}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l60 lab=xp}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l61 lab=sB}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l62 lab=vss}
T {data pair, low vgs for headroom} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MD2B L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l63 lab=tp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l64 lab=xn}
C {devices/lab_pin.sym} 20 530 0 0 {name=l65 lab=sB}
C {devices/lab_pin.sym} 20 500 0 0 {name=l66 lab=vss}
T {matched to MD1} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MR1B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l67 lab=tp}
C {devices/lab_pin.sym} 280 500 0 0 {name=l68 lab=tn}
C {devices/lab_pin.sym} 320 530 0 0 {name=l69 lab=hB}
C {devices/lab_pin.sym} 320 500 0 0 {name=l70 lab=vss}
T {regeneration} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MR2B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l71 lab=tn}
C {devices/lab_pin.sym} 580 500 0 0 {name=l72 lab=tp}
C {devices/lab_pin.sym} 620 530 0 0 {name=l73 lab=hB}
C {devices/lab_pin.sym} 620 500 0 0 {name=l74 lab=vss}
T {matched to MR1} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 500 0 0 {name=RL1B L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 900 530 0 0 {name=l76 lab=tp}
C {devices/lab_pin.sym} 880 500 0 0 {name=l77 lab=vss}
T {1.1 kohm, 0.44 V swing} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 500 0 0 {name=RL2B L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l79 lab=tn}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l80 lab=vss}
T {matched load} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MTC L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l81 lab=tC}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l82 lab=ibias}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l84 lab=vss}
T {tail, 400 uA} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=MC1C L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l85 lab=sC}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l86 lab=in_n}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l87 lab=tC}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l88 lab=vss}
T {clock switch} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 500 0 0 {name=MC2C L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l89 lab=hC}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l90 lab=in_p}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l91 lab=tC}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l92 lab=vss}
T {static, minimum} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MD1C L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l93 lab=yn}
C {devices/lab_pin.sym} -20 750 0 0 {name=l94 lab=tp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l95 lab=sC}
C {devices/lab_pin.sym} 20 750 0 0 {name=l96 lab=vss}
T {data pair, low vgs for headroom} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=MD2C L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l97 lab=yp}
C {devices/lab_pin.sym} 280 750 0 0 {name=l98 lab=tn}
C {devices/lab_pin.sym} 320 780 0 0 {name=l99 lab=sC}
C {devices/lab_pin.sym} 320 750 0 0 {name=l100 lab=vss}
T {matched to MD1} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=MR1C L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l101 lab=yp}
C {devices/lab_pin.sym} 580 750 0 0 {name=l102 lab=yn}
C {devices/lab_pin.sym} 620 780 0 0 {name=l103 lab=hC}
C {devices/lab_pin.sym} 620 750 0 0 {name=l104 lab=vss}
T {regeneration} 640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 750 0 0 {name=MR2C L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l105 lab=yn}
C {devices/lab_pin.sym} 880 750 0 0 {name=l106 lab=yp}
C {devices/lab_pin.sym} 920 780 0 0 {name=l107 lab=hC}
C {devices/lab_pin.sym} 920 750 0 0 {name=l108 lab=vss}
T {matched to MR1} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 750 0 0 {name=RL1C L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l110 lab=yp}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l111 lab=vss}
T {1.1 kohm, 0.44 V swing} 1240 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 750 0 0 {name=RL2C L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l113 lab=yn}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l114 lab=vss}
T {matched load} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 750 0 0 {name=MFC L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l115 lab=yp}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l116 lab=mod_inb}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l117 lab=sC}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l118 lab=vss}
T {2x data width, forces y low} 1840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l119 lab=mod_inb}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l120 lab=mod_in}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l122 lab=vdd}
T {static inverter, minimum} 2140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l123 lab=mod_inb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l124 lab=mod_in}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l126 lab=vss}
T {static inverter, minimum} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MTD L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l127 lab=tD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l128 lab=ibias}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l130 lab=vss}
T {tail, 400 uA} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MC1D L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l131 lab=sD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l132 lab=in_p}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l133 lab=tD}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l134 lab=vss}
T {clock switch} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MC2D L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l135 lab=hD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l136 lab=in_n}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l137 lab=tD}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l138 lab=vss}
T {static, minimum} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MD1D L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l139 lab=mn}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l140 lab=yp}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l141 lab=sD}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l142 lab=vss}
T {data pair, low vgs for headroom} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MD2D L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l143 lab=mp}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l144 lab=yn}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l145 lab=sD}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l146 lab=vss}
T {matched to MD1} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MR1D L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l147 lab=mp}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l148 lab=mn}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l149 lab=hD}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l150 lab=vss}
T {regeneration} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1000 0 0 {name=MR2D L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l151 lab=mn}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l152 lab=mp}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l153 lab=hD}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l154 lab=vss}
T {matched to MR1} 2140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1250 0 0 {name=RL1D L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l156 lab=mp}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l157 lab=vss}
T {1.1 kohm, 0.44 V swing} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1250 0 0 {name=RL2D L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l159 lab=mn}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l160 lab=vss}
T {matched load} 340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CK model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l161 lab=ki}
C {devices/lab_pin.sym} 600 1280 0 0 {name=l162 lab=tp}
T {72 fF, bottom plate on the driven node} 640 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1250 0 0 {name=RK L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1220 0 0 {name=l163 lab=ka}
C {devices/lab_pin.sym} 900 1280 0 0 {name=l164 lab=ki}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l165 lab=vss}
T {28 kohm self-bias, corner near 80 MHz} 940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MK1 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l166 lab=ka}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l167 lab=ki}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l169 lab=vdd}
T {self-biased gain stage, sized for ss at -40 C} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MK2 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l170 lab=ka}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l171 lab=ki}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l173 lab=vss}
T {half of p width, ki and ka rest at this trip point} 1540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=MK3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l174 lab=kb}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l175 lab=ka}
C {devices/lab_pin.sym} 1820 1220 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l177 lab=vdd}
T {p equal to n, trip point below the first stage, so kb rests low} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MK4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l178 lab=kb}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l179 lab=ka}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l181 lab=vss}
T {equal to p width} 2140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MK7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l182 lab=out}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l183 lab=kb}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l185 lab=vdd}
T {drives the first tspc cell, out is not t} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MK8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l186 lab=out}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l187 lab=kb}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l189 lab=vss}
T {half of p width} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MQ1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l190 lab=qx}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l191 lab=out}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l192 lab=qu}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l193 lab=vdd}
T {clock device next to qx, blocks charge sharing} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MQ2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l194 lab=qu}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l195 lab=mod_in}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l197 lab=vdd}
T {2x n, balanced first stage} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MQ3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l198 lab=qx}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l199 lab=mod_in}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l201 lab=vss}
T {near minimum, slow data} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MQ4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l202 lab=qy}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l203 lab=out}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l205 lab=vdd}
T {precharge, small} 1540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MQ5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l206 lab=qy}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l207 lab=qx}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l208 lab=qw}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l209 lab=vss}
T {two in series, near minimum} 1840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MQ6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l210 lab=qw}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l211 lab=out}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l213 lab=vss}
T {two in series, near minimum} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MQ7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l214 lab=qb}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l215 lab=qy}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l217 lab=vdd}
T {output stage pull-up} 40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=MQ8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l218 lab=qb}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l219 lab=out}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l220 lab=qz}
C {devices/lab_pin.sym} 320 1750 0 0 {name=l221 lab=vss}
T {two in series, near minimum} 340 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MQ9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l222 lab=qz}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l223 lab=qy}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l224 lab=vss}
C {devices/lab_pin.sym} 620 1750 0 0 {name=l225 lab=vss}
T {two in series, near minimum} 640 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1750 0 0 {name=MQ10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l226 lab=mod_out}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l227 lab=qb}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l229 lab=vdd}
T {drives fb: pfd, clk_cnt divider, wire} 940 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MQ11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l230 lab=mod_out}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l231 lab=qb}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l232 lab=vss}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l233 lab=vss}
T {half of p width} 1240 1690 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=mod_in}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=mod_out}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=p}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -300 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=vss}
