* Oscillator enable from rest at the start code, in each mode, with its loads
.option num_threads=1 method=trap
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.param mode_sel=1

* The bias is at its operating point from the start, as after the controller's
* BIAS state. en_vco rises at t = 0 with the core at rest, at code 4 (START).
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvco_en vco_en 0 pwl(0 0 100p {vdd})
vmode mode 0 {vdd*mode_sel}
vext ext 0 {vdd*(1-mode_sel)}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vdd}
vprog prog 0 0

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR, preset state: vp and vi at vcm
xvco a_p a_n b_p b_n vcm vcm band0 band1 band2 mode vco_en ib_vco vdd 0 vco

* BUFFERS AND LOADS
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
xdiv a_p a_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire_fb fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2

.control
set num_threads=1

* Steps give 50 a cycle at 5.0 and 2.5 GHz, above code 4 at every corner. 300 ns
* leave a 50 ns settled stretch after a settling time up to the 250 ns limit.
* No kick: the tank starts on its own about 22 ns after en_vco.
foreach m 1 0
  if $m = 1
    set step = 4.0p
  else
    set step = 8.0p
  end
  alterparam mode_sel = $m
  reset
  tran $step 300n 0 $step
  rusage time
  let vd = v(a_p) - v(a_n)
  wrdata enable_m{$m}.txt vd
  destroy all
end
.endc
.end
