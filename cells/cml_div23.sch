v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -80 -420 0 0 0.4 0.4 {}
T {T MASTER} 200 -420 0 0 0.4 0.4 {}
T {T SLAVE} 1340 -420 0 0 0.4 0.4 {}
T {M MASTER} 2340 -420 0 0 0.4 0.4 {}
T {M SLAVE} 3400 -420 0 0 0.4 0.4 {}
T {OUT CONVERTER} 4280 -420 0 0 0.4 0.4 {}
T {MOD_OUT FLOP} 5680 -420 0 0 0.4 0.4 {}
T {MOD_IN INVERTER} 2080 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=MB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias diode, 25 uA} 35 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 270 0 0 {name=MTA L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 400 uA} 675 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 140 0 0 {name=MC1A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock switch} 335 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 140 0 0 {name=MC2A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold-side clock switch, as MC1} 1015 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MD1A L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {data pair, low vgs for headroom} 235 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MD2A L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MD1} 435 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 1 {name=MR1A L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {regeneration} 815 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MR2A L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MR1} 1115 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 -220 0 0 {name=RL1A L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {1.1 kohm, 0.44 V swing} 535 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 -220 0 0 {name=RL2A L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {matched load} 235 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=MFA L=0.15 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {over 2x data width, wins over t pair when m high} 635 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 30 0 0 {name=MSA L=0.15 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {p enables the swallow} 635 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 270 0 0 {name=MTB L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 400 uA} 1675 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 140 0 0 {name=MC1B L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock switch} 1475 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 140 0 0 {name=MC2B L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold-side clock switch, as MC1} 1875 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 0 0 0 {name=MD1B L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {data pair, low vgs for headroom} 1375 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 0 0 0 {name=MD2B L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MD1} 1575 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 0 0 1 {name=MR1B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {regeneration} 1675 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 0 0 0 {name=MR2B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MR1} 1975 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1660 -220 0 0 {name=RL1B L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {1.1 kohm, 0.44 V swing} 1675 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1360 -220 0 0 {name=RL2B L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {matched load} 1375 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 270 0 0 {name=MTC L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 400 uA} 2775 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 140 0 0 {name=MC1C L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock switch} 2475 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 140 0 0 {name=MC2C L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold-side clock switch, as MC1} 3075 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 0 0 0 {name=MD1C L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {data pair, low vgs for headroom} 2375 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 0 0 0 {name=MD2C L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MD1} 2575 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 0 0 1 {name=MR1C L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {regeneration} 2875 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 0 0 0 {name=MR2C L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MR1} 3175 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2660 -220 0 0 {name=RL1C L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {1.1 kohm, 0.44 V swing} 2675 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2360 -220 0 0 {name=RL2C L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {matched load} 2375 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 0 0 0 {name=MFC L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {2x data width, forces y low} 2775 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 170 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static inverter, minimum} 2175 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 280 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static inverter, minimum} 2175 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 270 0 0 {name=MTD L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 400 uA} 3735 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 140 0 0 {name=MC1D L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock switch} 3535 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 140 0 0 {name=MC2D L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold-side clock switch, as MC1} 3935 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=MD1D L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {data pair, low vgs for headroom} 3435 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MD2D L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MD1} 3635 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 0 0 1 {name=MR1D L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {regeneration} 3735 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 0 0 0 {name=MR2D L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MR1} 4035 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3720 -220 0 0 {name=RL1D L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {1.1 kohm, 0.44 V swing} 3735 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3420 -220 0 0 {name=RL2D L=1.45 model=res_high_po_0p69 spiceprefix=X mult=1}
T {matched load} 3435 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 60 0 0 {name=CK model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF, bottom plate on the driven node} 4090 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4360 -150 0 0 {name=RK L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
T {28 kohm self-bias, corner near 80 MHz} 4110 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -100 0 0 {name=MK1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-biased gain stage, sized for ss at -40 C} 4640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 100 0 0 {name=MK2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of p width, ki and ka rest at this trip point} 4510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4930 -100 0 0 {name=MK3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {p equal to n, trip point below the first stage, so kb rests low} 4960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4930 100 0 0 {name=MK4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to p width} 4960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5330 -100 0 0 {name=MK7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the first tspc cell, out is not t} 5360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5330 100 0 0 {name=MK8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of p width} 5360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -80 0 0 {name=MQ1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock device next to qx, blocks charge sharing} 5730 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -180 0 0 {name=MQ2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x n, balanced first stage} 5730 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 80 0 0 {name=MQ3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {near minimum, slow data} 5730 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -120 0 0 {name=MQ4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, small} 6130 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 0 0 0 {name=MQ5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, near minimum} 6130 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 120 0 0 {name=MQ6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, near minimum} 6130 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -120 0 0 {name=MQ7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output stage pull-up} 6530 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 0 0 0 {name=MQ8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, near minimum} 6530 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 120 0 0 {name=MQ9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, near minimum} 6530 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 -100 0 0 {name=MQ10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives fb: pfd, clk_cnt divider, wire} 6930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 100 0 0 {name=MQ11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of p width} 6930 140 0 0 0.2 0.2 {}
N -80 -300 6920 -300 {lab=vdd}
N -80 360 6920 360 {lab=vss}
N 20 240 20 200 {lab=ibias}
N -20 270 -40 270 {lab=ibias}
N -40 270 -40 200 {lab=ibias}
N -80 200 20 200 {lab=ibias}
N 20 300 20 360 {lab=vss}
N 220 -250 220 -300 {lab=vdd}
N 520 -250 520 -300 {lab=vdd}
N 220 -190 220 -140 {lab=xn}
N 220 -30 220 -140 {lab=xn}
N 220 -140 1300 -140 {lab=xn}
N 1100 -30 1100 -140 {lab=xn}
N 420 -30 420 -110 {lab=xp}
N 420 -110 1280 -110 {lab=xp}
N 520 -190 520 -110 {lab=xp}
N 620 -80 620 -110 {lab=xp}
N 900 -30 900 -110 {lab=xp}
N 940 0 940 -50 {lab=xn}
N 940 -50 1100 -50 {lab=xn}
N 1060 0 1060 -70 {lab=xp}
N 1060 -70 900 -70 {lab=xp}
N 620 -20 620 0 {}
N 220 30 220 60 {}
N 420 30 420 60 {}
N 220 60 620 60 {}
N 320 60 320 110 {}
N 900 30 900 60 {}
N 1100 30 1100 60 {}
N 900 60 1100 60 {}
N 1000 60 1000 110 {}
N 320 170 320 200 {}
N 1000 170 1000 200 {}
N 320 200 1000 200 {}
N 660 200 660 240 {}
N 660 300 660 360 {lab=vss}
N 1280 -110 1280 0 {lab=xp}
N 1280 0 1320 0 {lab=xp}
N 1300 -140 1300 -80 {lab=xn}
N 1300 -80 1500 -80 {lab=xn}
N 1500 -80 1500 0 {lab=xn}
N 1500 0 1520 0 {lab=xn}
N 1360 -250 1360 -300 {lab=vdd}
N 1660 -250 1660 -300 {lab=vdd}
N 1360 -190 1360 -140 {lab=tn}
N 1360 -30 1360 -140 {lab=tn}
N 1360 -140 2300 -140 {lab=tn}
N 1960 -30 1960 -140 {lab=tn}
N 1560 -30 1560 -110 {lab=tp}
N 1560 -110 2280 -110 {lab=tp}
N 1660 -190 1660 -110 {lab=tp}
N 1760 -30 1760 -110 {lab=tp}
N 1800 0 1800 -50 {lab=tn}
N 1800 -50 1960 -50 {lab=tn}
N 1920 0 1920 -70 {lab=tp}
N 1920 -70 1760 -70 {lab=tp}
N 1360 30 1360 60 {}
N 1560 30 1560 60 {}
N 1360 60 1560 60 {}
N 1460 60 1460 110 {}
N 1760 30 1760 60 {}
N 1960 30 1960 60 {}
N 1760 60 1960 60 {}
N 1860 60 1860 110 {}
N 1460 170 1460 200 {}
N 1860 170 1860 200 {}
N 1460 200 1860 200 {}
N 1660 200 1660 240 {}
N 1660 300 1660 360 {lab=vss}
N 2160 140 2160 110 {lab=vdd}
N 2160 200 2160 250 {lab=mod_inb}
N 2160 225 2220 225 {lab=mod_inb}
N 2120 170 2120 280 {lab=mod_in}
N 2080 225 2120 225 {lab=mod_in}
N 2160 310 2160 360 {lab=vss}
N 2280 -110 2280 0 {lab=tp}
N 2280 0 2320 0 {lab=tp}
N 2300 -140 2300 -80 {lab=tn}
N 2300 -80 2500 -80 {lab=tn}
N 2500 -80 2500 0 {lab=tn}
N 2500 0 2520 0 {lab=tn}
N 2360 -250 2360 -300 {lab=vdd}
N 2660 -250 2660 -300 {lab=vdd}
N 2360 -190 2360 -140 {lab=yn}
N 2360 -30 2360 -140 {lab=yn}
N 2360 -140 3360 -140 {lab=yn}
N 3160 -30 3160 -140 {lab=yn}
N 2560 -30 2560 -110 {lab=yp}
N 2560 -110 3340 -110 {lab=yp}
N 2660 -190 2660 -110 {lab=yp}
N 2760 -30 2760 -110 {lab=yp}
N 2960 -30 2960 -110 {lab=yp}
N 3000 0 3000 -50 {lab=yn}
N 3000 -50 3160 -50 {lab=yn}
N 3120 0 3120 -70 {lab=yp}
N 3120 -70 2960 -70 {lab=yp}
N 2360 30 2360 60 {}
N 2560 30 2560 60 {}
N 2760 30 2760 60 {}
N 2360 60 2760 60 {}
N 2460 60 2460 110 {}
N 2960 30 2960 60 {}
N 3160 30 3160 60 {}
N 2960 60 3160 60 {}
N 3060 60 3060 110 {}
N 2460 170 2460 200 {}
N 3060 170 3060 200 {}
N 2460 200 3060 200 {}
N 2760 200 2760 240 {}
N 2760 300 2760 360 {lab=vss}
N 3340 -110 3340 0 {lab=yp}
N 3340 0 3380 0 {lab=yp}
N 3360 -140 3360 -80 {lab=yn}
N 3360 -80 3560 -80 {lab=yn}
N 3560 -80 3560 0 {lab=yn}
N 3560 0 3580 0 {lab=yn}
N 3420 -250 3420 -300 {lab=vdd}
N 3720 -250 3720 -300 {lab=vdd}
N 3420 -190 3420 -140 {lab=mn}
N 3420 -30 3420 -140 {lab=mn}
N 3420 -140 4020 -140 {lab=mn}
N 4020 -30 4020 -140 {lab=mn}
N 3620 -30 3620 -110 {lab=mp}
N 3620 -110 3820 -110 {lab=mp}
N 3720 -190 3720 -110 {lab=mp}
N 3820 -30 3820 -110 {lab=mp}
N 3860 0 3860 -50 {lab=mn}
N 3860 -50 4020 -50 {lab=mn}
N 3980 0 3980 -70 {lab=mp}
N 3980 -70 3820 -70 {lab=mp}
N 3420 30 3420 60 {}
N 3620 30 3620 60 {}
N 3420 60 3620 60 {}
N 3520 60 3520 110 {}
N 3820 30 3820 60 {}
N 4020 30 4020 60 {}
N 3820 60 4020 60 {}
N 3920 60 3920 110 {}
N 3520 170 3520 200 {}
N 3920 170 3920 200 {}
N 3520 200 3920 200 {}
N 3720 200 3720 240 {}
N 3720 300 3720 360 {lab=vss}
N 4300 90 4300 150 {lab=tp}
N 4300 30 4300 0 {lab=ki}
N 4300 0 4460 0 {lab=ki}
N 4360 -120 4360 0 {lab=ki}
N 4360 -180 4360 -230 {lab=ka}
N 4360 -230 4620 -230 {lab=ka}
N 4620 -230 4620 0 {lab=ka}
N 4460 -100 4460 100 {lab=ki}
N 4500 -130 4500 -300 {lab=vdd}
N 4500 -70 4500 70 {lab=ka}
N 4500 130 4500 360 {lab=vss}
N 4500 0 4910 0 {lab=ka}
N 4910 -100 4910 100 {lab=ka}
N 4950 -130 4950 -300 {lab=vdd}
N 4950 -70 4950 70 {lab=kb}
N 4950 130 4950 360 {lab=vss}
N 4950 0 5310 0 {lab=kb}
N 5310 -100 5310 100 {lab=kb}
N 5350 -130 5350 -300 {lab=vdd}
N 5350 -70 5350 70 {lab=out}
N 5350 130 5350 360 {lab=vss}
N 5350 0 5480 0 {lab=out}
N 5720 -210 5720 -300 {lab=vdd}
N 5720 -150 5720 -110 {}
N 5720 -50 5720 50 {lab=qx}
N 5720 110 5720 360 {lab=vss}
N 5720 0 6080 0 {lab=qx}
N 6120 -150 6120 -300 {lab=vdd}
N 6120 -90 6120 -30 {lab=qy}
N 6120 30 6120 90 {}
N 6120 150 6120 360 {lab=vss}
N 6120 -60 6420 -60 {lab=qy}
N 6420 -120 6420 120 {lab=qy}
N 6420 -120 6480 -120 {lab=qy}
N 6420 120 6480 120 {lab=qy}
N 6520 -150 6520 -300 {lab=vdd}
N 6520 -90 6520 -30 {lab=qb}
N 6520 30 6520 90 {}
N 6520 150 6520 360 {lab=vss}
N 6520 -60 6880 -60 {lab=qb}
N 6880 -100 6880 100 {lab=qb}
N 6920 -130 6920 -300 {lab=vdd}
N 6920 -70 6920 70 {lab=mod_out}
N 6920 130 6920 360 {lab=vss}
N 6920 0 7040 0 {lab=mod_out}
N 20 270 50 270 {lab=vss}
N 660 270 690 270 {lab=vss}
N 320 140 350 140 {lab=vss}
N 1000 140 1030 140 {lab=vss}
N 220 0 250 0 {lab=vss}
N 420 0 450 0 {lab=vss}
N 900 0 870 0 {lab=vss}
N 1100 0 1130 0 {lab=vss}
N 620 -50 650 -50 {lab=vss}
N 620 30 650 30 {lab=vss}
N 1660 270 1690 270 {lab=vss}
N 1460 140 1490 140 {lab=vss}
N 1860 140 1890 140 {lab=vss}
N 1360 0 1390 0 {lab=vss}
N 1560 0 1590 0 {lab=vss}
N 1760 0 1730 0 {lab=vss}
N 1960 0 1990 0 {lab=vss}
N 2760 270 2790 270 {lab=vss}
N 2460 140 2490 140 {lab=vss}
N 3060 140 3090 140 {lab=vss}
N 2360 0 2390 0 {lab=vss}
N 2560 0 2590 0 {lab=vss}
N 2960 0 2930 0 {lab=vss}
N 3160 0 3190 0 {lab=vss}
N 2760 0 2790 0 {lab=vss}
N 2160 170 2190 170 {lab=vdd}
N 2160 280 2190 280 {lab=vss}
N 3720 270 3750 270 {lab=vss}
N 3520 140 3550 140 {lab=vss}
N 3920 140 3950 140 {lab=vss}
N 3420 0 3450 0 {lab=vss}
N 3620 0 3650 0 {lab=vss}
N 3820 0 3790 0 {lab=vss}
N 4020 0 4050 0 {lab=vss}
N 4500 -100 4530 -100 {lab=vdd}
N 4500 100 4530 100 {lab=vss}
N 4950 -100 4980 -100 {lab=vdd}
N 4950 100 4980 100 {lab=vss}
N 5350 -100 5380 -100 {lab=vdd}
N 5350 100 5380 100 {lab=vss}
N 5720 -80 5750 -80 {lab=vdd}
N 5720 -180 5750 -180 {lab=vdd}
N 5720 80 5750 80 {lab=vss}
N 6120 -120 6150 -120 {lab=vdd}
N 6120 0 6150 0 {lab=vss}
N 6120 120 6150 120 {lab=vss}
N 6520 -120 6550 -120 {lab=vdd}
N 6520 0 6550 0 {lab=vss}
N 6520 120 6550 120 {lab=vss}
N 6920 -100 6950 -100 {lab=vdd}
N 6920 100 6950 100 {lab=vss}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 360 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -80 200 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=tn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=tp}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l6 lab=mp}
C {devices/lab_pin.sym} 580 30 0 0 {name=l7 lab=p}
C {devices/lab_pin.sym} 280 140 0 0 {name=l8 lab=in_n}
C {devices/lab_pin.sym} 960 140 0 0 {name=l9 lab=in_p}
C {devices/lab_pin.sym} 620 270 0 0 {name=l10 lab=ibias}
C {devices/lab_wire.sym} 1200 -140 0 0 {name=l11 lab=xn}
C {devices/lab_wire.sym} 1200 -110 0 0 {name=l12 lab=xp}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l13 lab=in_p}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l15 lab=ibias}
C {devices/lab_wire.sym} 2240 -140 0 0 {name=l16 lab=tn}
C {devices/lab_wire.sym} 2240 -110 0 0 {name=l17 lab=tp}
C {devices/lab_pin.sym} 2160 110 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2080 225 0 0 {name=l19 lab=mod_in}
C {devices/lab_pin.sym} 2220 225 0 1 {name=l20 lab=mod_inb}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l21 lab=mod_inb}
C {devices/lab_pin.sym} 2420 140 0 0 {name=l22 lab=in_n}
C {devices/lab_pin.sym} 3020 140 0 0 {name=l23 lab=in_p}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l24 lab=ibias}
C {devices/lab_wire.sym} 3300 -140 0 0 {name=l25 lab=yn}
C {devices/lab_wire.sym} 3300 -110 0 0 {name=l26 lab=yp}
C {devices/lab_pin.sym} 3480 140 0 0 {name=l27 lab=in_p}
C {devices/lab_pin.sym} 3880 140 0 0 {name=l28 lab=in_n}
C {devices/lab_pin.sym} 3680 270 0 0 {name=l29 lab=ibias}
C {devices/lab_wire.sym} 3960 -140 0 0 {name=l30 lab=mn}
C {devices/lab_wire.sym} 3700 -110 0 0 {name=l31 lab=mp}
C {devices/lab_pin.sym} 4300 150 0 0 {name=l32 lab=tp}
C {devices/lab_pin.sym} 4340 -150 0 0 {name=l33 lab=vss}
C {devices/lab_wire.sym} 4420 0 0 0 {name=l34 lab=ki}
C {devices/lab_wire.sym} 4800 0 0 0 {name=l35 lab=ka}
C {devices/lab_wire.sym} 5200 0 0 0 {name=l36 lab=kb}
C {devices/lab_pin.sym} 5480 0 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 5680 -180 0 0 {name=l38 lab=mod_in}
C {devices/lab_pin.sym} 5680 -80 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 5680 80 0 0 {name=l40 lab=mod_in}
C {devices/lab_wire.sym} 5980 0 0 0 {name=l41 lab=qx}
C {devices/lab_pin.sym} 6080 -120 0 0 {name=l42 lab=out}
C {devices/lab_pin.sym} 6080 120 0 0 {name=l43 lab=out}
C {devices/lab_wire.sym} 6340 -60 0 0 {name=l44 lab=qy}
C {devices/lab_pin.sym} 6480 0 0 0 {name=l45 lab=out}
C {devices/lab_wire.sym} 6780 -60 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 7040 0 0 1 {name=l47 lab=mod_out}
C {devices/lab_pin.sym} 50 270 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 690 270 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 350 140 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1030 140 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 250 0 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 450 0 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 870 0 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1130 0 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 650 30 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1690 270 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1490 140 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1890 140 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1390 0 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1590 0 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1990 0 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1640 -220 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1340 -220 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2790 270 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2490 140 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 3090 140 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2390 0 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2590 0 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2930 0 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 3190 0 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2640 -220 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2340 -220 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2790 0 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2190 170 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2190 280 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 3750 270 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 3550 140 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3950 140 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 3450 0 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 3650 0 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 3790 0 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 4050 0 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3700 -220 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 3400 -220 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 4530 -100 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 4530 100 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 4980 -100 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 4980 100 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 5380 -100 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 5380 100 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 5750 -80 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 5750 -180 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 5750 80 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 6150 -120 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 6150 0 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 6150 120 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 6550 -120 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 6550 0 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 6550 120 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 6950 -100 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 6950 100 0 1 {name=l106 lab=vss}
C {devices/ipin.sym} -500 -250 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -500 -220 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -500 -190 0 0 {name=p3 lab=mod_in}
C {devices/opin.sym} -500 -160 0 0 {name=p4 lab=mod_out}
C {devices/ipin.sym} -500 -130 0 0 {name=p5 lab=p}
C {devices/opin.sym} -500 -100 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -500 -70 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -500 -40 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -500 -10 0 0 {name=p9 lab=vss}
