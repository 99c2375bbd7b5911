v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTERS} 0 -570 0 0 0.4 0.4 {}
T {RESTORE STACKS, DISCHARGE PATHS AND RAMP} 440 -570 0 0 0.4 0.4 {}
T {THRESHOLD} 1700 -570 0 0 0.4 0.4 {}
T {SET-RESET LATCH} 2040 -570 0 0 0.4 0.4 {}
T {SAMPLE AND CLEAR} 0 320 0 0 0.4 0.4 {}
T {CLEAR DELAY} 0 940 0 0 0.4 0.4 {}
N 0 -500 3220 -500 {lab=vdd}
N 0 240 3220 240 {lab=vss}
N 40 -110 120 -110 {lab=vss}
N 40 -60 120 -60 {lab=vdd}
N 0 -250 60 -250 {lab=up}
N 60 -330 80 -330 {lab=up}
N 60 -330 60 -250 {lab=up}
N 60 -250 60 -170 {lab=up}
N 60 -170 80 -170 {lab=up}
N 120 -500 120 -360 {lab=vdd}
N 120 -300 120 -250 {lab=up_n}
N 120 -250 120 -200 {lab=up_n}
N 120 -140 120 -110 {lab=vss}
N 120 -250 240 -250 {lab=up_n}
N 120 -330 220 -330 {lab=vdd}
N 120 -170 220 -170 {lab=vss}
N 0 100 60 100 {lab=dn}
N 60 20 80 20 {lab=dn}
N 60 20 60 100 {lab=dn}
N 60 100 60 180 {lab=dn}
N 60 180 80 180 {lab=dn}
N 120 -60 120 -10 {lab=vdd}
N 120 50 120 100 {lab=dn_n}
N 120 100 120 150 {lab=dn_n}
N 120 210 120 240 {lab=vss}
N 120 100 240 100 {lab=dn_n}
N 120 20 220 20 {lab=vdd}
N 120 180 220 180 {lab=vss}
N 480 -500 480 -350 {lab=vdd}
N 480 -290 480 -250 {}
N 480 -190 480 -140 {lab=ramp}
N 480 -320 580 -320 {lab=vdd}
N 480 -220 580 -220 {lab=vdd}
N 720 -500 720 -350 {lab=vdd}
N 720 -290 720 -250 {}
N 720 -190 720 -140 {lab=ramp}
N 720 -320 820 -320 {lab=vdd}
N 720 -220 820 -220 {lab=vdd}
N 960 -500 960 -350 {lab=vdd}
N 960 -290 960 -250 {}
N 960 -190 960 -140 {lab=ramp}
N 960 -320 1060 -320 {lab=vdd}
N 960 -220 1060 -220 {lab=vdd}
N 1200 -500 1200 -350 {lab=vdd}
N 1200 -290 1200 -250 {}
N 1200 -190 1200 -140 {lab=ramp}
N 1200 -320 1300 -320 {lab=vdd}
N 1200 -220 1300 -220 {lab=vdd}
N 480 -140 1720 -140 {lab=ramp}
N 600 -140 600 -110 {lab=ramp}
N 600 -50 600 10 {}
N 600 70 600 130 {}
N 600 190 600 240 {lab=vss}
N 600 40 700 40 {lab=vss}
N 600 160 700 160 {lab=vss}
N 1080 -140 1080 -110 {lab=ramp}
N 1080 -50 1080 10 {}
N 1080 70 1080 130 {}
N 1080 190 1080 240 {lab=vss}
N 1080 40 1180 40 {lab=vss}
N 1080 160 1180 160 {lab=vss}
N 1520 -80 1520 240 {lab=vss}
N 1720 -220 1740 -220 {lab=ramp}
N 1720 -220 1720 -140 {lab=ramp}
N 1720 -140 1720 -60 {lab=ramp}
N 1720 -60 1740 -60 {lab=ramp}
N 1780 -500 1780 -250 {lab=vdd}
N 1780 -190 1780 -140 {}
N 1780 -140 1780 -90 {}
N 1780 -30 1780 240 {lab=vss}
N 1780 -220 1880 -220 {lab=vdd}
N 1780 -60 1880 -60 {lab=vss}
N 1780 -140 1980 -140 {}
N 1980 -320 2080 -320 {}
N 1980 -320 1980 -140 {}
N 1980 -140 1980 -40 {}
N 1980 -40 2080 -40 {}
N 2120 -500 2120 -350 {lab=vdd}
N 2120 -290 2120 -250 {}
N 2120 -190 2120 -140 {lab=held_n}
N 2120 -140 2120 -70 {lab=held_n}
N 2120 -140 2400 -140 {lab=held_n}
N 2400 -140 2400 -70 {lab=held_n}
N 2120 -10 2120 240 {lab=vss}
N 2400 -10 2400 240 {lab=vss}
N 2120 -320 2220 -320 {lab=vdd}
N 2120 -220 2220 -220 {lab=vdd}
N 2120 -40 2220 -40 {lab=vss}
N 2400 -40 2500 -40 {lab=vss}
N 2400 -140 2600 -140 {lab=held_n}
N 2600 -220 2640 -220 {lab=held_n}
N 2600 -220 2600 -140 {lab=held_n}
N 2600 -140 2600 -40 {lab=held_n}
N 2600 -40 2640 -40 {lab=held_n}
N 2680 -500 2680 -350 {lab=vdd}
N 2680 -290 2680 -250 {}
N 2680 -190 2680 -140 {lab=held}
N 2680 -140 2680 -70 {lab=held}
N 2680 -140 2960 -140 {lab=held}
N 2960 -140 2960 -70 {lab=held}
N 2680 -10 2680 240 {lab=vss}
N 2960 -10 2960 240 {lab=vss}
N 2680 -320 2780 -320 {lab=vdd}
N 2680 -220 2780 -220 {lab=vdd}
N 2680 -40 2780 -40 {lab=vss}
N 2960 -40 3060 -40 {lab=vss}
N 3080 -140 3140 -140 {lab=held_n}
N 3140 -220 3180 -220 {lab=held_n}
N 3140 -220 3140 -140 {lab=held_n}
N 3140 -140 3140 -60 {lab=held_n}
N 3140 -60 3180 -60 {lab=held_n}
N 3220 -500 3220 -250 {lab=vdd}
N 3220 -190 3220 -140 {lab=out_of_window}
N 3220 -140 3220 -90 {lab=out_of_window}
N 3220 -30 3220 240 {lab=vss}
N 3220 -220 3320 -220 {lab=vdd}
N 3220 -60 3320 -60 {lab=vss}
N 3220 -140 3480 -140 {lab=out_of_window}
N 0 400 1420 400 {lab=vdd}
N 0 920 1980 920 {lab=vss}
N 60 610 100 610 {lab=out_of_window}
N 100 510 180 510 {lab=out_of_window}
N 100 510 100 610 {lab=out_of_window}
N 100 610 100 710 {lab=out_of_window}
N 100 710 180 710 {lab=out_of_window}
N 220 400 220 480 {lab=vdd}
N 220 540 220 580 {}
N 220 640 220 660 {}
N 220 660 220 680 {}
N 220 740 220 920 {lab=vss}
N 220 510 320 510 {lab=vdd}
N 220 610 320 610 {lab=vdd}
N 220 710 320 710 {lab=vss}
N 220 660 580 660 {}
N 620 400 620 530 {lab=vdd}
N 620 590 620 610 {}
N 620 610 620 630 {}
N 620 690 620 730 {}
N 620 790 620 920 {lab=vss}
N 620 560 720 560 {lab=vdd}
N 620 660 720 660 {lab=vss}
N 620 760 720 760 {lab=vss}
N 620 610 900 610 {}
N 900 560 980 560 {}
N 900 560 900 610 {}
N 900 610 900 760 {}
N 900 760 980 760 {}
N 1020 400 1020 530 {lab=vdd}
N 1020 590 1020 610 {lab=seen_n}
N 1020 610 1020 630 {lab=seen_n}
N 1020 690 1020 730 {}
N 1020 790 1020 920 {lab=vss}
N 1020 560 1120 560 {lab=vdd}
N 1020 660 1120 660 {lab=vss}
N 1020 760 1120 760 {lab=vss}
N 1020 610 1380 610 {lab=seen_n}
N 1420 400 1420 480 {lab=vdd}
N 1420 540 1420 580 {}
N 1420 640 1420 680 {}
N 1420 740 1420 780 {lab=clear}
N 1420 780 1420 810 {lab=clear}
N 1420 780 1700 780 {lab=clear}
N 1700 780 1700 810 {lab=clear}
N 1700 780 1980 780 {lab=clear}
N 1980 780 1980 810 {lab=clear}
N 1420 870 1420 920 {lab=vss}
N 1700 870 1700 920 {lab=vss}
N 1980 870 1980 920 {lab=vss}
N 1420 510 1520 510 {lab=vdd}
N 1420 610 1520 610 {lab=vdd}
N 1420 710 1520 710 {lab=vdd}
N 1420 840 1520 840 {lab=vss}
N 1700 840 1800 840 {lab=vss}
N 1980 840 2080 840 {lab=vss}
N 0 1000 1020 1000 {lab=vdd}
N 0 1320 1020 1320 {lab=vss}
N 0 1160 360 1160 {lab=clk}
N 360 1080 380 1080 {lab=clk}
N 360 1080 360 1160 {lab=clk}
N 360 1160 360 1240 {lab=clk}
N 360 1240 380 1240 {lab=clk}
N 420 1000 420 1050 {lab=vdd}
N 420 1110 420 1160 {}
N 420 1160 420 1210 {}
N 420 1270 420 1320 {lab=vss}
N 420 1080 520 1080 {lab=vdd}
N 420 1240 520 1240 {lab=vss}
N 420 1160 660 1160 {}
N 660 1080 680 1080 {}
N 660 1080 660 1160 {}
N 660 1160 660 1240 {}
N 660 1240 680 1240 {}
N 720 1000 720 1050 {lab=vdd}
N 720 1110 720 1160 {}
N 720 1160 720 1210 {}
N 720 1270 720 1320 {lab=vss}
N 720 1080 820 1080 {lab=vdd}
N 720 1240 820 1240 {lab=vss}
N 720 1160 960 1160 {}
N 960 1080 980 1080 {}
N 960 1080 960 1160 {}
N 960 1160 960 1240 {}
N 960 1240 980 1240 {}
N 1020 1000 1020 1050 {lab=vdd}
N 1020 1110 1020 1160 {lab=clk_3}
N 1020 1160 1020 1210 {lab=clk_3}
N 1020 1270 1020 1320 {lab=vss}
N 1020 1080 1120 1080 {lab=vdd}
N 1020 1240 1120 1240 {lab=vss}
N 1020 1160 1140 1160 {lab=clk_3}
C {sky130_fd_pr/pfet_01v8.sym} 100 -330 0 0 {name=MPU1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -170 0 0 {name=MNU1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 40 -110 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l4 lab=up_n}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 20 0 0 {name=MPV1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=MNV1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 100 0 1 {name=l8 lab=dn_n}
T {one inverter delay closes each path} 140 118 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -320 0 0 {name=MPRL L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -320 0 0 {name=l9 lab=up}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -220 0 0 {name=MPRL2 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l11 lab=dn}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=MPRLb L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l13 lab=dn}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 0 {name=MPRL2b L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l15 lab=up}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 -320 0 0 {name=MPRH L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l17 lab=up_n}
C {devices/lab_pin.sym} 1060 -320 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 -220 0 0 {name=MPRH2 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l19 lab=dn_n}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -320 0 0 {name=MPRHb L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -320 0 0 {name=l21 lab=dn_n}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -220 0 0 {name=MPRH2b L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l23 lab=up_n}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l24 lab=vdd}
T {slow restore while up equals dn,
stretches the set pulse, L = 1.0 each} 1380 -450 0 0 0.2 0.2 {}
T {each restore stack and its mirror,
so that neither edge order leaves
a charged middle node on the ramp} 1380 -390 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1680 -140 0 0 {name=l25 lab=ramp}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -80 0 0 {name=R1 L=7.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l26 lab=vss}
T {UP-only discharge, about 7.7 k} 720 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 40 0 0 {name=MNU L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 40 0 0 {name=l27 lab=up}
C {devices/lab_pin.sym} 700 40 0 1 {name=l28 lab=vss}
T {up high, dn low} 750 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 0 {name=MNUD L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 160 0 0 {name=l29 lab=dn_n}
C {devices/lab_pin.sym} 700 160 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -80 0 0 {name=R2 L=9.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l31 lab=vss}
T {DN-only discharge, about 9.7 k:
DN reaches the window sooner
than UP for the same offset} 1200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 40 0 0 {name=MND L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l32 lab=dn}
C {devices/lab_pin.sym} 1180 40 0 1 {name=l33 lab=vss}
T {dn high, up low} 1230 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=MNDU L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l34 lab=up_n}
C {devices/lab_pin.sym} 1180 160 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -110 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {window time constant
with R1 or R2} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -220 0 0 {name=MPT1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -220 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -60 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -60 0 1 {name=l37 lab=vss}
T {ramp threshold detector} 1800 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -320 0 0 {name=MPL3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -220 0 0 {name=MPL4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -220 0 0 {name=l39 lab=held}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -40 0 0 {name=MNL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -40 0 0 {name=l42 lab=held}
C {devices/lab_pin.sym} 2500 -40 0 1 {name=l43 lab=vss}
C {devices/lab_wire.sym} 2560 -140 0 0 {name=l44 lab=held_n}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -320 0 0 {name=MPL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -320 0 0 {name=l45 lab=clear}
C {devices/lab_pin.sym} 2780 -320 0 1 {name=l46 lab=vdd}
T {set-reset latch} 2830 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -220 0 0 {name=MPL2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -220 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -40 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -40 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -40 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -40 0 0 {name=l49 lab=clear}
C {devices/lab_pin.sym} 3060 -40 0 1 {name=l50 lab=vss}
C {devices/lab_wire.sym} 2900 -140 0 0 {name=l51 lab=held}
C {devices/lab_pin.sym} 3080 -140 0 0 {name=l52 lab=held_n}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -220 0 0 {name=MPQ L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -60 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -60 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 0 400 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 0 920 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 60 610 0 0 {name=l57 lab=out_of_window}
T {TSPC flop, samples at clk rise} 260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 510 0 0 {name=MPF1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 610 0 0 {name=MPF2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 610 0 0 {name=l59 lab=clk}
C {devices/lab_pin.sym} 320 610 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 710 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 710 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=MPF3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 560 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 720 560 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MNF2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 660 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MNF3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 760 0 0 {name=l65 lab=clk}
C {devices/lab_pin.sym} 720 760 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 560 0 0 {name=MPF4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MNF4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 660 0 0 {name=l68 lab=clk}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=MNF5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 760 0 1 {name=l70 lab=vss}
C {devices/lab_wire.sym} 1340 610 0 0 {name=l71 lab=seen_n}
C {sky130_fd_pr/pfet_01v8.sym} 1400 510 0 0 {name=MPN1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l72 lab=clk}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l73 lab=vdd}
T {clear on clk fall once seen} 1570 652 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 610 0 0 {name=MPN2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 710 0 0 {name=MPN3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 710 0 0 {name=l75 lab=clk_3}
C {devices/lab_pin.sym} 1520 710 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l77 lab=clk}
C {devices/lab_pin.sym} 1520 840 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 840 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l79 lab=seen_n}
C {devices/lab_pin.sym} 1800 840 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 840 0 0 {name=MNN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 840 0 0 {name=l81 lab=clk_3}
C {devices/lab_pin.sym} 2080 840 0 1 {name=l82 lab=vss}
C {devices/lab_wire.sym} 1940 780 0 0 {name=l83 lab=clear}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 0 1320 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1080 0 0 {name=MPK1 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=MNK1 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1240 0 1 {name=l87 lab=vss}
T {clear pulse length} 440 1168 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1080 0 0 {name=MPK2 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1080 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1240 0 0 {name=MNK2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1240 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1080 0 0 {name=MPK3 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1080 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1240 0 0 {name=MNK3 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1240 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1140 1160 0 1 {name=l92 lab=clk_3}
C {devices/ipin.sym} 0 -250 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 100 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 0 1160 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 3480 -140 0 0 {name=p4 lab=out_of_window}
C {devices/iopin.sym} 0 -500 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 240 0 1 {name=p6 lab=vss}
