v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOGGLE FLOP} 180 -420 0 0 0.4 0.4 {}
T {OUT DRIVER} 1360 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock device next to x, blocks charge sharing} 230 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -170 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same width as clock device} 230 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {near minimum} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -120 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, small} 570 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 20 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, near minimum} 570 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 140 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, near minimum} 570 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -150 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up against 3 in series} 890 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset holds q3 high, out low} 1130 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series with reset} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 110 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three in series with reset} 890 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 220 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset cuts the pull-down} 890 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives clk_ctl or clk_cnt load} 1430 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of p width} 1430 140 0 0 0.2 0.2 {}
N 100 -300 1420 -300 {lab=vdd}
N 100 300 1420 300 {lab=vss}
N 220 -200 220 -300 {lab=vdd}
N 220 -140 220 -90 {}
N 220 -30 220 70 {lab=x}
N 220 130 220 300 {lab=vss}
N 220 20 520 20 {lab=x}
N 560 -150 560 -300 {lab=vdd}
N 560 -90 560 -10 {lab=y}
N 560 50 560 110 {}
N 560 170 560 300 {lab=vss}
N 560 -50 790 -50 {lab=y}
N 790 -150 790 110 {lab=y}
N 790 -150 840 -150 {lab=y}
N 790 110 840 110 {lab=y}
N 880 -180 880 -300 {lab=vdd}
N 1120 -180 1120 -300 {lab=vdd}
N 880 -120 880 -30 {lab=q3}
N 1120 -120 1120 -80 {lab=q3}
N 880 -80 1380 -80 {lab=q3}
N 880 30 880 80 {}
N 880 140 880 190 {}
N 880 250 880 300 {lab=vss}
N 1380 -100 1380 100 {lab=q3}
N 1420 -130 1420 -300 {lab=vdd}
N 1420 -70 1420 70 {lab=out}
N 1420 130 1420 300 {lab=vss}
N 1420 0 1520 0 {lab=out}
N 220 -170 250 -170 {lab=vdd}
N 220 -60 250 -60 {lab=vdd}
N 220 100 250 100 {lab=vss}
N 560 -120 590 -120 {lab=vdd}
N 560 20 590 20 {lab=vss}
N 560 140 590 140 {lab=vss}
N 880 -150 910 -150 {lab=vdd}
N 1120 -150 1150 -150 {lab=vdd}
N 880 0 910 0 {lab=vss}
N 880 110 910 110 {lab=vss}
N 880 220 910 220 {lab=vss}
N 1420 -100 1450 -100 {lab=vdd}
N 1420 100 1450 100 {lab=vss}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 300 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l3 lab=q3}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 180 100 0 0 {name=l5 lab=q3}
C {devices/lab_wire.sym} 450 20 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 520 140 0 0 {name=l8 lab=clk}
C {devices/lab_wire.sym} 720 -50 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l10 lab=rst_n}
C {devices/lab_pin.sym} 840 0 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 840 220 0 0 {name=l12 lab=rst_n}
C {devices/lab_wire.sym} 1300 -80 0 0 {name=l13 lab=q3}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 250 -170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 250 -60 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 250 100 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 590 -120 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 590 20 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 590 140 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 910 -150 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1150 -150 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 910 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 910 110 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 910 220 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1450 -100 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l27 lab=vss}
C {devices/ipin.sym} -300 -250 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -300 -220 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -190 0 0 {name=p3 lab=rst_n}
C {devices/iopin.sym} -300 -160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -130 0 0 {name=p5 lab=vss}
