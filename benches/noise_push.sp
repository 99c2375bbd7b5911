* Oscillator at its lock point: carrier shift for small steps on the tail current and on a reference
.option num_threads=1
.include @header@
.include @probed@
.include @root@/spice/coils.spice
.include @root@/spice/vco.spice
.param high=@high@ b0=@b0@ b1=@b1@ b2=@b2@

vdd vdd 0 {vdd}
ven en 0 {vdd}
vmode mode 0 {vdd*high}
vband0 band0 0 {vdd*b0}
vband1 band1 0 {vdd*b1}
vband2 band2 0 {vdd*b2}
vtune vi 0 @vi@

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR, vp at vcm and vi at its lock value
xvco a_p a_n b_p b_n vcm vi band0 band1 band2 mode en ib_vco vdd 0 vco

* BUFFERS AND LOADS
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
xbuf a_p a_n ck_p ck_n ib_divbuf vdd 0 div_buffer
xcell0 ck_p ck_n mod1 fb 0 clk1 ib_cmldiv vdd 0 cml_div23
xcell1 clk1 mod2 mod1 0 clk2 0 vdd 0 tspc_div23
vmod2 mod2 0 0
cwck_p ck_p 0 5f
cwck_n ck_n 0 5f
cwclk1 clk1 0 4f
cwclk2 clk2 0 3f
cwmod1 mod1 0 4f
cpfd fb 0 5f
cwire_fb fb 0 10f

* START
ikick_ap 0 a_p pwl(0 0 2n 0 2.01n 3m 2.03n 3m 2.04n 0)
ikick_an a_n 0 pwl(0 0 2n 0 2.01n 3m 2.03n 3m 2.04n 0)
ikick_bp b_p 0 pwl(0 0 2n 0 2.01n {0.5m*(2*high-1)} 2.03n {0.5m*(2*high-1)} 2.04n 0)
ikick_bn 0 b_n pwl(0 0 2n 0 2.01n {0.5m*(2*high-1)} 2.03n {0.5m*(2*high-1)} 2.04n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @step@ @stop@ 0 @step@
linearize @nodes@
wrdata push_nodes.txt @nodes@
quit
.endc
.end
