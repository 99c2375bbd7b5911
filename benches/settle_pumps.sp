* Pump currents against output voltage and the filter's R and C, from the bias cell
.option num_threads=1
.include @header@
.include @netlist@
.param pu=0 pd=0 t0=0 t1=1

vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 {vdd*pu}
vupb upb 0 {vdd*(1-pu)}
vdn dn 0 {vdd*pd}
vdnb dnb 0 {vdd*(1-pd)}
vtrim0 trim0 0 {vdd*t0}
vtrim1 trim1 0 {vdd*t1}

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_divbuf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmldiv ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMPS WITH HELD OUTPUTS
xprop up dn upb dnb vp ib_cpp trim0 trim1 en vdd 0 cp_prop
xint up dn upb dnb vi ib_cpi en vdd 0 cp_int
vvp vp 0 0.9
vvi vi 0 0.9

* LOOP FILTER ON THE BIAS CELL'S vcm, preset open
xfilter fvp fvi vcm 0 vdd 0 loop_filter
ifvp 0 fvp dc 0 ac 1
ifvi 0 fvi dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vcm_op = v(vcm)
echo vcm_v = $&vcm_op

* vcm's own source resistance adds to R in the proportional path
ac lin 1 1e5 1e5
let r_ohm = real(v(fvp))
let vcm_ohm = real(v(vcm))
echo r_ohm = $&r_ohm
echo vcm_ohm = $&vcm_ohm
ac lin 1 1e9 1e9
let c2_f = 1/(2*pi*1e9*abs(imag(v(fvp))))
echo c2_f = $&c2_f
ac lin 1 1e6 1e6
let cint_f = 1/(2*pi*1e6*abs(imag(v(fvi))))
echo cint_f = $&cint_f

* INTEGRAL PUMP
alterparam pu=1
alterparam pd=0
reset
dc vvi 0.5 1.3 0.1
wrdata @out@_ii_up.txt i(vvi)
alterparam pu=0
alterparam pd=1
reset
dc vvi 0.5 1.3 0.1
wrdata @out@_ii_dn.txt -i(vvi)

* PROPORTIONAL PUMP AT EVERY TRIM
alterparam t0=0
alterparam t1=0
alterparam pu=1
alterparam pd=0
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip0_up.txt i(vvp)
alterparam pu=0
alterparam pd=1
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip0_dn.txt -i(vvp)
alterparam t0=1
alterparam t1=0
alterparam pu=1
alterparam pd=0
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip1_up.txt i(vvp)
alterparam pu=0
alterparam pd=1
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip1_dn.txt -i(vvp)
alterparam t0=0
alterparam t1=1
alterparam pu=1
alterparam pd=0
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip2_up.txt i(vvp)
alterparam pu=0
alterparam pd=1
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip2_dn.txt -i(vvp)
alterparam t0=1
alterparam t1=1
alterparam pu=1
alterparam pd=0
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip3_up.txt i(vvp)
alterparam pu=0
alterparam pd=1
reset
dc vvp 0.6 1.2 0.1
wrdata @out@_ip3_dn.txt -i(vvp)
.endc
.end
