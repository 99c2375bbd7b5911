v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P INVERTER} -80 -420 0 0 0.4 0.4 {}
T {T FLOP} 380 -420 0 0 0.4 0.4 {}
T {OUT DRIVER} 1460 -420 0 0 0.4 0.4 {}
T {M FLOP} 2180 -420 0 0 0.4 0.4 {}
T {MOD_OUT DRIVER} 3260 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MA1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock device next to x1, blocks charge sharing} 430 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -170 0 0 {name=MA2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 pmos in series, widened} 430 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -230 0 0 {name=MA3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 pmos in series, widened} 730 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MA4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 pmos in series, widened} 730 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MA5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 430 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MA6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, in series with MA5} 430 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MA7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, in series with MA5} 730 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -120 0 0 {name=MA8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, 1.5 um} 970 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 10 0 0 {name=MA9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 970 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 130 0 0 {name=MA10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 970 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -120 0 0 {name=MA11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5 um pull-up against 2x 1 um} 1270 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 10 0 0 {name=MA12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 1270 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 130 0 0 {name=MA13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 1270 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MA14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local t for the m flop} 1530 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MA15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of p width} 1530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -100 0 0 {name=MA16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives next cell clock, which triggers on the fall of t} 1790 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MA17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of p width} 1790 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -40 0 0 {name=MB1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock device next to x2, blocks charge sharing} 2230 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -170 0 0 {name=MB2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 pmos in series, widened} 2230 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -230 0 0 {name=MB3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 pmos in series, widened} 2530 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MB4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 pmos in series, widened} 2530 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 2230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 160 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, in series with MB5} 2230 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=MB7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, in series with MB5} 2530 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -120 0 0 {name=MB8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, 1.5 um} 2770 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 10 0 0 {name=MB9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 2770 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 130 0 0 {name=MB10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 2770 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -120 0 0 {name=MB11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5 um pull-up against 2x 1 um} 3070 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 10 0 0 {name=MB12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 3070 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 130 0 0 {name=MB13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, two in series} 3070 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -100 0 0 {name=MB14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives previous cell mod_in} 3330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 100 0 0 {name=MB15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of p width} 3330 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static, minimum} 30 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, minimum} 30 140 0 0 0.2 0.2 {}
N -80 -300 3320 -300 {lab=vdd}
N -80 300 3320 300 {lab=vss}
N 20 -130 20 -300 {lab=vdd}
N 20 -70 20 70 {lab=pb}
N 20 130 20 300 {lab=vss}
N -20 -100 -20 100 {lab=p}
N -80 0 -20 0 {lab=p}
N 20 0 100 0 {lab=pb}
N 420 -200 420 -300 {lab=vdd}
N 420 -140 420 -70 {}
N 420 -100 720 -100 {}
N 720 -120 720 -100 {}
N 720 -260 720 -300 {lab=vdd}
N 720 -200 720 -180 {}
N 420 -10 420 30 {lab=x1}
N 420 10 920 10 {lab=x1}
N 420 90 420 130 {}
N 420 110 720 110 {}
N 720 110 720 130 {}
N 420 190 420 300 {lab=vss}
N 720 190 720 300 {lab=vss}
N 960 -150 960 -300 {lab=vdd}
N 960 -90 960 -20 {lab=y1}
N 960 40 960 100 {}
N 960 160 960 300 {lab=vss}
N 960 -55 1170 -55 {lab=y1}
N 1260 -150 1260 -300 {lab=vdd}
N 1260 -90 1260 -20 {lab=tb}
N 1260 40 1260 100 {}
N 1260 160 1260 300 {lab=vss}
N 1170 -120 1170 130 {lab=y1}
N 1170 -120 1220 -120 {lab=y1}
N 1170 130 1220 130 {lab=y1}
N 1260 -55 1480 -55 {lab=tb}
N 1480 -100 1480 100 {lab=tb}
N 1520 -130 1520 -300 {lab=vdd}
N 1520 -70 1520 70 {lab=t}
N 1520 130 1520 300 {lab=vss}
N 1520 0 1740 0 {lab=t}
N 1740 -100 1740 100 {lab=t}
N 1780 -130 1780 -300 {lab=vdd}
N 1780 -70 1780 70 {lab=out}
N 1780 130 1780 300 {lab=vss}
N 1780 0 1880 0 {lab=out}
N 2220 -200 2220 -300 {lab=vdd}
N 2220 -140 2220 -70 {}
N 2220 -100 2520 -100 {}
N 2520 -120 2520 -100 {}
N 2520 -260 2520 -300 {lab=vdd}
N 2520 -200 2520 -180 {}
N 2220 -10 2220 30 {lab=x2}
N 2220 10 2720 10 {lab=x2}
N 2220 90 2220 130 {}
N 2220 110 2520 110 {}
N 2520 110 2520 130 {}
N 2220 190 2220 300 {lab=vss}
N 2520 190 2520 300 {lab=vss}
N 2760 -150 2760 -300 {lab=vdd}
N 2760 -90 2760 -20 {lab=y2}
N 2760 40 2760 100 {}
N 2760 160 2760 300 {lab=vss}
N 2760 -55 2970 -55 {lab=y2}
N 3060 -150 3060 -300 {lab=vdd}
N 3060 -90 3060 -20 {lab=mb}
N 3060 40 3060 100 {}
N 3060 160 3060 300 {lab=vss}
N 2970 -120 2970 130 {lab=y2}
N 2970 -120 3020 -120 {lab=y2}
N 2970 130 3020 130 {lab=y2}
N 3060 -55 3280 -55 {lab=mb}
N 3280 -100 3280 100 {lab=mb}
N 3320 -130 3320 -300 {lab=vdd}
N 3320 -70 3320 70 {lab=mod_out}
N 3320 130 3320 300 {lab=vss}
N 3320 0 3420 0 {lab=mod_out}
N 20 -100 50 -100 {lab=vdd}
N 20 100 50 100 {lab=vss}
N 420 -170 450 -170 {lab=vdd}
N 420 -40 450 -40 {lab=vdd}
N 420 60 450 60 {lab=vss}
N 420 160 450 160 {lab=vss}
N 720 -230 750 -230 {lab=vdd}
N 720 -150 750 -150 {lab=vdd}
N 720 160 750 160 {lab=vss}
N 960 -120 990 -120 {lab=vdd}
N 960 10 990 10 {lab=vss}
N 960 130 990 130 {lab=vss}
N 1260 -120 1290 -120 {lab=vdd}
N 1260 10 1290 10 {lab=vss}
N 1260 130 1290 130 {lab=vss}
N 1520 -100 1550 -100 {lab=vdd}
N 1520 100 1550 100 {lab=vss}
N 1780 -100 1810 -100 {lab=vdd}
N 1780 100 1810 100 {lab=vss}
N 2220 -170 2250 -170 {lab=vdd}
N 2220 -40 2250 -40 {lab=vdd}
N 2220 60 2250 60 {lab=vss}
N 2220 160 2250 160 {lab=vss}
N 2520 -230 2550 -230 {lab=vdd}
N 2520 -150 2550 -150 {lab=vdd}
N 2520 160 2550 160 {lab=vss}
N 2760 -120 2790 -120 {lab=vdd}
N 2760 10 2790 10 {lab=vss}
N 2760 130 2790 130 {lab=vss}
N 3060 -120 3090 -120 {lab=vdd}
N 3060 10 3090 10 {lab=vss}
N 3060 130 3090 130 {lab=vss}
N 3320 -100 3350 -100 {lab=vdd}
N 3320 100 3350 100 {lab=vss}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 300 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 lab=p}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 lab=pb}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l5 lab=tb}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 380 60 0 0 {name=l7 lab=tb}
C {devices/lab_pin.sym} 380 160 0 0 {name=l8 lab=mb}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l9 lab=mb}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 680 160 0 0 {name=l11 lab=pb}
C {devices/lab_wire.sym} 860 10 0 0 {name=l12 lab=x1}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 920 130 0 0 {name=l14 lab=clk}
C {devices/lab_wire.sym} 1100 -55 0 0 {name=l15 lab=y1}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l16 lab=clk}
C {devices/lab_wire.sym} 1420 -55 0 0 {name=l17 lab=tb}
C {devices/lab_wire.sym} 1660 0 0 0 {name=l18 lab=t}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 2180 -170 0 0 {name=l20 lab=t}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l22 lab=t}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l23 lab=mod_in}
C {devices/lab_pin.sym} 2480 -230 0 0 {name=l24 lab=mod_in}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l25 lab=ext}
C {devices/lab_pin.sym} 2480 160 0 0 {name=l26 lab=ext}
C {devices/lab_wire.sym} 2660 10 0 0 {name=l27 lab=x2}
C {devices/lab_pin.sym} 2720 -120 0 0 {name=l28 lab=clk}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l29 lab=clk}
C {devices/lab_wire.sym} 2900 -55 0 0 {name=l30 lab=y2}
C {devices/lab_pin.sym} 3020 10 0 0 {name=l31 lab=clk}
C {devices/lab_wire.sym} 3220 -55 0 0 {name=l32 lab=mb}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l33 lab=mod_out}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 50 100 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 450 -170 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 450 60 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 450 160 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 750 -230 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 750 -150 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 750 160 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 990 -120 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 990 10 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 990 130 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1290 -120 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1290 10 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1290 130 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1550 -100 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1550 100 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1810 -100 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1810 100 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2250 -170 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2250 -40 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2250 60 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2250 160 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2550 -230 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2550 -150 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2550 160 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2790 -120 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2790 10 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2790 130 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3090 -120 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3090 10 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3090 130 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 3350 -100 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 3350 100 0 1 {name=l67 lab=vss}
C {devices/ipin.sym} -500 -250 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -500 -220 0 0 {name=p2 lab=mod_in}
C {devices/opin.sym} -500 -190 0 0 {name=p3 lab=mod_out}
C {devices/ipin.sym} -500 -160 0 0 {name=p4 lab=p}
C {devices/opin.sym} -500 -130 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -500 -100 0 0 {name=p6 lab=ext}
C {devices/iopin.sym} -500 -70 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 -40 0 0 {name=p8 lab=vss}
