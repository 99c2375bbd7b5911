* Divider at 1.05 times the highest frequency of the band search, N = 32
.option num_threads=1 method=trap
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.param vco_on=1 drive=0 fin=5.5g vamp=0.3 vmid=1.0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vvco_en vco_en 0 {vdd*vco_on}
vmode mode 0 {vdd}
vext ext 0 0
vprog prog 0 0

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SEARCH TOP: high mode, code 0, vp and vi held at vcm by the preset
xvco a_p a_n b_p b_n vcm vcm prog prog prog mode vco_en ib_vco vdd 0 vco
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
xdiv a_p a_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire_fb fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2
ikick_ap 0 a_p pwl(0 0 1n 0 1.01n 3m 1.03n 3m 1.04n 0)
ikick_an a_n 0 pwl(0 0 1n 0 1.01n 3m 1.03n 3m 1.04n 0)
ikick_bp b_p 0 pwl(0 0 1n 0 1.01n 0.5m 1.03n 0.5m 1.04n 0)
ikick_bn 0 b_n pwl(0 0 1n 0 1.01n 0.5m 1.03n 0.5m 1.04n 0)

* DRIVEN DIVIDER
* A tank stand-in with the measured swing and mid level, through 50 ohm and the
* tank wire per side, into a divider with its own bias cell.
xbias2 en ib2_vco ib2_divbuf ib2_cmldiv ib2_out ib2_cpp ib2_cpi vcm2 vdd 0 bias
xload2_vco ib2_vco ib2_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_out ib2_out ib2_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_cpp ib2_cpp ib2_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_cpi ib2_cpi ib2_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsp sp 0 sin({vmid} {vamp*drive} {fin} 0 0 0)
vsn sn 0 sin({vmid} {vamp*drive} {fin} 0 0 180)
rsp sp in_p 50
rsn sn in_n 50
cw_inp in_p 0 12f
cw_inn in_n 0 12f
xdrv in_p in_n dfb prog prog prog prog prog ext ib2_divbuf ib2_cmldiv vdd 0 divider
cdpfd dfb 0 5f
cdwire dfb 0 10f
xdcnt dfb dcnt en vdd 0 tspc_div2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OSCILLATOR AT THE SEARCH TOP
* The frequency is read in two windows and the higher one is kept.
tran 3.75p 28n 0 3.75p
let vd = v(a_p) - v(a_n)
meas tran ta when vd=0 rise=1 td=12n
meas tran tb when vd=0 rise=31 td=12n
meas tran tc when vd=0 rise=61 td=12n
meas tran amax max v(a_p) from=20n to=28n
meas tran amin min v(a_p) from=20n to=28n
let f1 = 30/(tb - ta)
let f2 = 30/(tc - tb)
let fmax = max(f1, f2)
let drift = 100*(f2 - f1)/f2
let fdrive = 1.05*fmax
let swing = (amax - amin)/2
let mid = (amax + amin)/2
let g = fmax/1e9
echo search_max_ghz = $&g
let g = fdrive/1e9
echo drive_ghz = $&g
echo search_drift_pct = $&drift
echo search_swing_v = $&swing
set fd = "$&fdrive"
set sw = "$&swing"
set md = "$&mid"
destroy all

* DIVIDER DRIVEN AT 1.05 TIMES THAT
alterparam vco_on=0
alterparam drive=1
alterparam fin=$fd
alterparam vamp=$sw
alterparam vmid=$md
reset
let step = 1/(50*$fd)
let stop = 4n + 20*32/$fd
tran $&step $&stop 0 $&step
wrdata div_range.txt v(in_p)-v(in_n) v(dfb)
.endc
.end
