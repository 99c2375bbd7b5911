* Divider count against the tank swing at the top of each band, sine stand-in through 50 ohm
.option num_threads=1 method=trap
.include $ROOT/spice/divider.spice
.param fin=5.5g vamp=0.45 vmid=0.96 bext=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vext ext 0 {bext*vdd}
vprog prog 0 0

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TANK STAND-IN, 50 OHM AND THE TANK WIRE PER SIDE
vsp sp 0 sin({vmid} {vamp} {fin} 0 0 0)
vsn sn 0 sin({vmid} {vamp} {fin} 0 0 180)
rsp sp in_p 50
rsn sn in_n 50
cw_inp in_p 0 12f
cw_inn in_n 0 12f
xdiv in_p in_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIGH BAND: 5.5 GHZ, N = 32; LOW BAND: 2.7 GHZ, N = 16
* Both lie above the top of their band at every corner. Swings are peaks per side.
set band_names = ( high low )
set band_frequencies = ( 5.5g 2.7g )
set band_ext = ( 0 1 )
set band_steps = ( 3.6p 7.4p )
set index = 0
repeat 2
  let next = $index + 1
  set index = $&next
  set band = $band_names[$index]
  set step = $band_steps[$index]
  alterparam fin = $band_frequencies[$index]
  alterparam bext = $band_ext[$index]
  foreach a 0.03 0.05 0.07 0.10 0.15 0.25 0.45 0.60
    alterparam vamp = $a
    reset
    tran $step 64n 0 $step
    wrdata divcount_{$band}_a{$a}.txt v(in_p)-v(in_n) v(fb)
    destroy all
  end
end
rusage totcputime
.endc
.end
