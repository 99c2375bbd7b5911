v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=u1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clock device next to x1, blocks charge sharing} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MA2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=u1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tb}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {3 pmos in series, widened} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MA3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=u2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=mb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {3 pmos in series, widened} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MA4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=u1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=u2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {3 pmos in series, widened} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=x1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=tb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=v1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {1 um, two in series} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MA6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=v1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=mb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {1 um, two in series} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MA7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=v1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {1 um, two in series} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MA8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=y1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {precharge, 1.5 um} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MA9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 lab=y1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=x1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 lab=w1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l36 lab=vss}
T {1 um, two in series} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MA10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l37 lab=w1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 320 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 250 0 0 {name=l40 lab=vss}
T {1 um, two in series} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MA11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 280 0 0 {name=l41 lab=tb}
C {devices/lab_pin.sym} 580 250 0 0 {name=l42 lab=y1}
C {devices/lab_pin.sym} 620 220 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 250 0 0 {name=l44 lab=vdd}
T {1.5 um pull-up against 2x 1 um} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MA12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l45 lab=tb}
C {devices/lab_pin.sym} 880 250 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 920 280 0 0 {name=l47 lab=z1}
C {devices/lab_pin.sym} 920 250 0 0 {name=l48 lab=vss}
T {1 um, two in series} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MA13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l49 lab=z1}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l50 lab=y1}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l52 lab=vss}
T {1 um, two in series} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MA14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l53 lab=t}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l54 lab=tb}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l56 lab=vdd}
T {local t for the m flop} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MA15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l57 lab=t}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l58 lab=tb}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l60 lab=vss}
T {half of p width} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MA16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l62 lab=t}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l64 lab=vdd}
T {drives next cell clock, which triggers on the fall of t} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MA17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} -20 500 0 0 {name=l66 lab=t}
C {devices/lab_pin.sym} 20 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
T {half of p width} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MB1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l69 lab=x2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 320 470 0 0 {name=l71 lab=u3}
C {devices/lab_pin.sym} 320 500 0 0 {name=l72 lab=vdd}
T {clock device next to x2, blocks charge sharing} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MB2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l73 lab=u3}
C {devices/lab_pin.sym} 580 500 0 0 {name=l74 lab=t}
C {devices/lab_pin.sym} 620 470 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 620 500 0 0 {name=l76 lab=vdd}
T {3 pmos in series, widened} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MB3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 0 {name=l77 lab=u4}
C {devices/lab_pin.sym} 880 500 0 0 {name=l78 lab=mod_in}
C {devices/lab_pin.sym} 920 470 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 920 500 0 0 {name=l80 lab=vdd}
T {3 pmos in series, widened} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MB4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l81 lab=u3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l82 lab=ext}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l83 lab=u4}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l84 lab=vdd}
T {3 pmos in series, widened} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l85 lab=x2}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l86 lab=t}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l87 lab=v2}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l88 lab=vss}
T {1 um, two in series} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l89 lab=v2}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l90 lab=mod_in}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l92 lab=vss}
T {1 um, two in series} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MB7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l93 lab=v2}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l94 lab=ext}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l96 lab=vss}
T {1 um, two in series} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MB8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 780 0 0 {name=l97 lab=y2}
C {devices/lab_pin.sym} -20 750 0 0 {name=l98 lab=clk}
C {devices/lab_pin.sym} 20 720 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l100 lab=vdd}
T {precharge, 1.5 um} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MB9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l101 lab=y2}
C {devices/lab_pin.sym} 280 750 0 0 {name=l102 lab=x2}
C {devices/lab_pin.sym} 320 780 0 0 {name=l103 lab=w2}
C {devices/lab_pin.sym} 320 750 0 0 {name=l104 lab=vss}
T {1 um, two in series} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MB10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l105 lab=w2}
C {devices/lab_pin.sym} 580 750 0 0 {name=l106 lab=clk}
C {devices/lab_pin.sym} 620 780 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 620 750 0 0 {name=l108 lab=vss}
T {1 um, two in series} 640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MB11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 780 0 0 {name=l109 lab=mb}
C {devices/lab_pin.sym} 880 750 0 0 {name=l110 lab=y2}
C {devices/lab_pin.sym} 920 720 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 920 750 0 0 {name=l112 lab=vdd}
T {1.5 um pull-up against 2x 1 um} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MB12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l113 lab=mb}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l115 lab=z2}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l116 lab=vss}
T {1 um, two in series} 1240 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MB13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l117 lab=z2}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l118 lab=y2}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l120 lab=vss}
T {1 um, two in series} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MB14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l121 lab=mod_out}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l122 lab=mb}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l124 lab=vdd}
T {drives previous cell mod_in} 1840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MB15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l125 lab=mod_out}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l126 lab=mb}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l128 lab=vss}
T {half of p width} 2140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l129 lab=pb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l130 lab=p}
C {devices/lab_pin.sym} 20 970 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l132 lab=vdd}
T {static, minimum} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l133 lab=pb}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l134 lab=p}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l136 lab=vss}
T {static, minimum} 340 940 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=mod_in}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=mod_out}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=p}
C {devices/opin.sym} -300 80 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=ext}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p8 lab=vss}
