cp_prop, cp_int and loop_filter under reset-overlap pulses at 150 MHz

.option num_threads=1
.param tref=6.6667n tdn=6.6667n tw=100p enp=1
.param ten=900n tpre=1000n tstop=1240n

* SUPPLIES AND BIAS
vsb vddb 0 {vdd}
vsp vddp 0 {vdd}
vsi vddi 0 {vdd}
vbe ben 0 pwl(0 0 1n {vdd})
xbias ben ib1 ib2 ib3 ib4 ibp ibi vcm vddb 0 bias
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SEQUENCER LEVELS
vpen pen_src 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd*enp})
rpen pen_src pen 1k
vpre pre_src 0 pwl(0 {vdd} {tpre} {vdd} {tpre+0.2n} 0)
rpre pre_src pre 1k
vtr1 trim1 0 {vdd}
vtr0 trim0 0 0

* PFD OUTPUTS, 30 PS EDGES THROUGH 50 OHM
vup up_src 0 pulse(0 {vdd} 20n 30p 30p {tw-30p} {tref})
vupb upb_src 0 pulse({vdd} 0 20n 30p 30p {tw-30p} {tref})
vdn dn_src 0 pulse(0 {vdd} 20n 30p 30p {tw-30p} {tdn})
vdnb dnb_src 0 pulse({vdd} 0 20n 30p 30p {tw-30p} {tdn})
rup up_src up 50
rupb upb_src upb 50
rdn dn_src dn 50
rdnb dnb_src dnb 50

* PUMPS AND FILTER
xprop up dn upb dnb vp ibp trim0 trim1 pen vddp 0 cp_prop
xint up dn upb dnb vip ibi pen vddi 0 cp_int
vmi vip vi 0
xlf vp vi vcm pre vddb 0 loop_filter

* WIRE AND VARACTOR ESTIMATES
cwu up 0 10f
cwub upb 0 10f
cwd dn 0 10f
cwdb dnb 0 10f
cvp vp 0 0.35p
cwp vp 0 15f
cvi vi 0 0.7p
cwi vip 0 15f
cwc vcm 0 30f

.tran 2p {tstop} 0 10p

.control
set num_threads=1

* PUMPS ON, ZERO PHASE OFFSET
run
let t1 = 1100n - 1n
let t2 = t1 + 20*6.6667n
meas tran qnet integ i(vmi) from=$&t1 to=$&t2
meas tran vp_max max v(vp) from=$&t1 to=$&t2
meas tran vp_min min v(vp) from=$&t1 to=$&t2
meas tran vp_avg avg v(vp) from=$&t1 to=$&t2
meas tran vi_avg avg v(vi) from=$&t1 to=$&t2
meas tran vcm_avg avg v(vcm) from=$&t1 to=$&t2
meas tran ib_avg avg i(vsb) from=$&t1 to=$&t2
meas tran ip_avg avg i(vsp) from=$&t1 to=$&t2
meas tran ii_avg avg i(vsi) from=$&t1 to=$&t2
let qcycle = qnet/20
let toff = qcycle/60u*1e12
let qf = qcycle*1e15
let pp = (vp_max - vp_min)*1e3
let vpo = (vp_avg - vcm_avg)*1e3
echo vi_net_charge_fc = $&qf
echo vi_offset_ps = $&toff
echo vp_ripple_mvpp = $&pp
echo vp_offset_mv = $&vpo
let r = -ib_avg*1e6
echo bias_filter_supply_ua = $&r
let r = -ip_avg*1e6
echo cp_prop_supply_ua = $&r
let r = -ii_avg*1e6
echo cp_int_supply_ua = $&r

* 150 MHz part of vp over the same cycles
linearize v(vp)
let t1 = 1100n - 1n
let t2 = t1 + 20*6.6667n
let tt = time
let sel = (tt ge t1) and (tt le t2)
let w = 2*pi/6.6667n
let vc = sel*v(vp)*cos(w*tt)
let vs = sel*v(vp)*sin(w*tt)
let span = tt[length(tt)-1] - tt[0]
let re1 = 2*mean(vc)*span/(t2-t1)
let im1 = 2*mean(vs)*span/(t2-t1)
let vp1 = sqrt(re1^2 + im1^2)*1e3
echo vp_ripple_150mhz_mv = $&vp1

* PUMPS OFF, UP AT 150 MHZ AND DN AT 140 MHZ, 1 NS WIDE
alterparam enp=0
alterparam tdn=7.1429n
alterparam tw=1n
reset
run
let t1 = 1020n
let t2 = 1240n
let dvp = abs(v(vp)-v(vcm))
let dvi = abs(v(vi)-v(vcm))
meas tran off_dvp max dvp from=$&t1 to=$&t2
meas tran off_dvi max dvi from=$&t1 to=$&t2
meas tran off_vi_start find v(vi) at=$&t1
meas tran off_vi_end find v(vi) at=$&t2
let r = off_dvp*1e3
echo off_vp_deviation_mv = $&r
let r = off_dvi*1e3
echo off_vi_deviation_mv = $&r
let r = (off_vi_end - off_vi_start)*1e3
echo off_vi_drift_mv = $&r
.endc
.end
