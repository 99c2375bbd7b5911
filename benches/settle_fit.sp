* Oscillator with its buffers and divider at one vi, vp and band code
.option num_threads=1 method=trap
.include @header@
.include @netlist@
.include @root@/spice/coils.spice
.include @root@/spice/vco.spice
.include @root@/spice/divider.spice
.param high=@high@ b0=@b0@ b1=@b1@ b2=@b2@ vi_set=@vi@ vp_set=@vp@

vdd vdd 0 {vdd}
ven en 0 {vdd}
vmode mode 0 {vdd*high}
vext ext 0 {vdd*(1-high)}
vband0 band0 0 {vdd*b0}
vband1 band1 0 {vdd*b1}
vband2 band2 0 {vdd*b2}
vprog prog 0 0

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL INPUTS
* vi and vp are held as the filter holds them in lock. Tied to vcm instead,
* the varactors' rectified current moves vcm and the carrier by several MHz.
* The ac terms read the varactors' capacitance, one input at a time.
vvi vi 0 dc {vi_set} ac 0
vvp vp 0 dc {vp_set} ac 1

* OSCILLATOR, on from its operating point
xvco a_p a_n b_p b_n vp vi band0 band1 band2 mode en ib_vco vdd 0 vco

* BUFFERS AND LOADS
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
xdiv a_p a_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire_fb fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2

* KICK
* Tank B against tank A in the high mode, with it in the low mode
ikick_ap 0 a_p pwl(0 0 1n 0 1.01n 3m 1.03n 3m 1.04n 0)
ikick_an a_n 0 pwl(0 0 1n 0 1.01n 3m 1.03n 3m 1.04n 0)
ikick_bp b_p 0 pwl(0 0 1n 0 1.01n {0.5m*(2*high-1)} 1.03n {0.5m*(2*high-1)} 1.04n 0)
ikick_bn 0 b_n pwl(0 0 1n 0 1.01n {0.5m*(2*high-1)} 1.03n {0.5m*(2*high-1)} 1.04n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let measure = @measure@
if measure > 0
  ac lin 1 100meg 100meg
  let cvp = abs(imag(i(vvp)))/(2*pi*100e6)
  echo cvp_f = $&cvp
  alter @vvp[acmag] = 0
  alter @vvi[acmag] = 1
  ac lin 1 100meg 100meg
  let cvi = abs(imag(i(vvi)))/(2*pi*100e6)
  echo cvi_f = $&cvi
  destroy all
end

tran @step@ @stop@ 0 @step@
let tank = v(a_p) - v(a_n)
let clock = v(xdiv.xcore.ck_p) - v(xdiv.xcore.ck_n)
let vcm_start = v(vcm)[0]
echo vcm_v = $&vcm_start
wrdata @out@ tank clock v(xdiv.xcore.xcell0.tp) v(xdiv.xcore.clk1) v(fb)
rusage trantime
.endc
.end
