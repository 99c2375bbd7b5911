pump_width cp_prop and cp_int net charge against the width of their own input pulses
.option num_threads=1 method=trap chgtol=1e-16
.param trim0v=0 trim1v=1 vi_hold=0.5

vdd vdd 0 {vdd}

* LAST STAGES OF THE PFD, DRIVEN BY IDEAL 40 PS EDGES
* The pumps see the PFD's own output inverters, complement stages and dummy gates,
* so the pulse shape at their gates follows the real load.
vin_up in_up 0 pwl(
+ 0 {vdd} 2.09800e-08 {vdd} 2.10200e-08 0 2.10200e-08 0
+ 2.10600e-08 {vdd} 2.76467e-08 {vdd} 2.76867e-08 0 2.77067e-08 0
+ 2.77467e-08 {vdd} 3.43133e-08 {vdd} 3.43533e-08 0 3.43933e-08 0
+ 3.44333e-08 {vdd} 4.09800e-08 {vdd} 4.10200e-08 0 4.10800e-08 0
+ 4.11200e-08 {vdd} 4.76467e-08 {vdd} 4.76867e-08 0 4.77667e-08 0
+ 4.78067e-08 {vdd} 5.43133e-08 {vdd} 5.43533e-08 0 5.44633e-08 0
+ 5.45033e-08 {vdd} 6.09800e-08 {vdd} 6.10200e-08 0 6.11800e-08 0
+ 6.12200e-08 {vdd} 6.76467e-08 {vdd} 6.76867e-08 0 6.79467e-08 0
+ 6.79867e-08 {vdd} 7.43133e-08 {vdd} 7.43533e-08 0 7.47133e-08 0
+ 7.47533e-08 {vdd} 1.47647e-07 {vdd} 1.47687e-07 0 1.49647e-07 0
+ 1.49687e-07 {vdd})
vin_upb in_upb 0 pwl(
+ 0 0 2.09800e-08 0 2.10200e-08 {vdd} 2.10200e-08 {vdd}
+ 2.10600e-08 0 2.76467e-08 0 2.76867e-08 {vdd} 2.77067e-08 {vdd}
+ 2.77467e-08 0 3.43133e-08 0 3.43533e-08 {vdd} 3.43933e-08 {vdd}
+ 3.44333e-08 0 4.09800e-08 0 4.10200e-08 {vdd} 4.10800e-08 {vdd}
+ 4.11200e-08 0 4.76467e-08 0 4.76867e-08 {vdd} 4.77667e-08 {vdd}
+ 4.78067e-08 0 5.43133e-08 0 5.43533e-08 {vdd} 5.44633e-08 {vdd}
+ 5.45033e-08 0 6.09800e-08 0 6.10200e-08 {vdd} 6.11800e-08 {vdd}
+ 6.12200e-08 0 6.76467e-08 0 6.76867e-08 {vdd} 6.79467e-08 {vdd}
+ 6.79867e-08 0 7.43133e-08 0 7.43533e-08 {vdd} 7.47133e-08 {vdd}
+ 7.47533e-08 0 1.47647e-07 0 1.47687e-07 {vdd} 1.49647e-07 {vdd}
+ 1.49687e-07 0)
vin_dn in_dn 0 pwl(
+ 0 {vdd} 8.76467e-08 {vdd} 8.76867e-08 0 8.76867e-08 0
+ 8.77267e-08 {vdd} 9.43133e-08 {vdd} 9.43533e-08 0 9.43733e-08 0
+ 9.44133e-08 {vdd} 1.00980e-07 {vdd} 1.01020e-07 0 1.01060e-07 0
+ 1.01100e-07 {vdd} 1.07647e-07 {vdd} 1.07687e-07 0 1.07747e-07 0
+ 1.07787e-07 {vdd} 1.14313e-07 {vdd} 1.14353e-07 0 1.14433e-07 0
+ 1.14473e-07 {vdd} 1.20980e-07 {vdd} 1.21020e-07 0 1.21130e-07 0
+ 1.21170e-07 {vdd} 1.27647e-07 {vdd} 1.27687e-07 0 1.27847e-07 0
+ 1.27887e-07 {vdd} 1.34313e-07 {vdd} 1.34353e-07 0 1.34613e-07 0
+ 1.34653e-07 {vdd} 1.40980e-07 {vdd} 1.41020e-07 0 1.41380e-07 0
+ 1.41420e-07 {vdd} 1.54313e-07 {vdd} 1.54353e-07 0 1.56313e-07 0
+ 1.56353e-07 {vdd})
vin_dnb in_dnb 0 pwl(
+ 0 0 8.76467e-08 0 8.76867e-08 {vdd} 8.76867e-08 {vdd}
+ 8.77267e-08 0 9.43133e-08 0 9.43533e-08 {vdd} 9.43733e-08 {vdd}
+ 9.44133e-08 0 1.00980e-07 0 1.01020e-07 {vdd} 1.01060e-07 {vdd}
+ 1.01100e-07 0 1.07647e-07 0 1.07687e-07 {vdd} 1.07747e-07 {vdd}
+ 1.07787e-07 0 1.14313e-07 0 1.14353e-07 {vdd} 1.14433e-07 {vdd}
+ 1.14473e-07 0 1.20980e-07 0 1.21020e-07 {vdd} 1.21130e-07 {vdd}
+ 1.21170e-07 0 1.27647e-07 0 1.27687e-07 {vdd} 1.27847e-07 {vdd}
+ 1.27887e-07 0 1.34313e-07 0 1.34353e-07 {vdd} 1.34613e-07 {vdd}
+ 1.34653e-07 0 1.40980e-07 0 1.41020e-07 {vdd} 1.41380e-07 {vdd}
+ 1.41420e-07 0 1.54313e-07 0 1.54353e-07 {vdd} 1.56313e-07 {vdd}
+ 1.56353e-07 0)
xpor up in_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor up in_up 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcr upb in_upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xncr upb in_upb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.8 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
xpod dn in_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnod dn in_dn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcd dnb in_dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xncd dnb in_dnb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.8 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
xdummy_dn vdd dn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_dnb vdd dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PUMPS WITH HELD OUTPUTS
ven en 0 {vdd}
vtrim0 trim0 0 {trim0v*vdd}
vtrim1 trim1 0 {trim1v*vdd}
xprop up dn upb dnb vp ib_cpp trim0 trim1 en vdd 0 cp_prop
xint up dn upb dnb vi ib_cpi en vdd 0 cp_int
vvp vp 0 0.9
vvi vi 0 {vi_hold}

* BIAS, OTHER OUTPUTS INTO DIODE LOADS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_divbuf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmldiv ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vcm vcm 0 20f

* WIRE ESTIMATES
cw_up up 0 8f
cw_dn dn 0 8f
cw_upb upb 0 8f
cw_dnb dnb 0 8f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIM 2'B10 AT VI 0.5 V, TRIM 2'B01 AT 0.9 V, TRIM 2'B10 AT 1.3 V
tran 2p 1.60000e-07 0 20p
wrdata pump_width_1.txt v(up) v(dn) v(upb) v(dnb) i(vvp) i(vvi)
rusage trantime

alterparam trim0v = 1
alterparam trim1v = 0
alterparam vi_hold = 0.9
reset
tran 2p 1.60000e-07 0 20p
wrdata pump_width_2.txt v(up) v(dn) v(upb) v(dnb) i(vvp) i(vvi)
rusage trantime

alterparam trim0v = 0
alterparam trim1v = 1
alterparam vi_hold = 1.3
reset
tran 2p 1.60000e-07 0 20p
wrdata pump_width_3.txt v(up) v(dn) v(upb) v(dnb) i(vvp) i(vvi)
rusage trantime
.endc
.end
