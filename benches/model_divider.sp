* Whole divider, N = 32, driven above the band search's highest frequency
.option num_threads=1 method=trap
.include @header@
.include @netlist@
.include @root@/spice/divider.spice
.param fin=5.5g vamp=0.3 vmid=1.0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vext ext 0 0
vprog prog 0 0

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TANK STAND-IN
* The swing and mid level of tank A at the search's top, through 50 ohm and the
* tank wire per side.
vsp sp 0 sin({vmid} {vamp} {fin} 0 0 0)
vsn sn 0 sin({vmid} {vamp} {fin} 0 0 180)
rsp sp in_p 50
rsn sn in_n 50
cw_inp in_p 0 12f
cw_inn in_n 0 12f

* DIVIDER with the PFD input and the counter's divide-by-2 on fb
xdiv in_p in_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2
.save v(in_p) v(in_n) v(fb) v(xdiv.xcore.ck_p) v(xdiv.xcore.ck_n)
+ v(xdiv.xcore.xcell0.tp) v(xdiv.xcore.xcell0.tn) v(xdiv.xcore.clk1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@runs@
.endc
.end
