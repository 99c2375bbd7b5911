* Mode write with the oscillator running, in both directions, at code 2
.option num_threads=1 method=trap
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.param first=0 t_write=250n

* The bias is at its operating point from the start, as after the controller's
* BIAS state. en_vco rises at t = 0 with the core at rest, in the first mode.
* The mode bit and the divider's ext change together at t_write, as a CTRL write would.
* The write comes after the core's enable hold (hold_b low, about 150 ns after
* en_vco at ss_125c_1v71). Inside the hold the bias diode still drives the tail
* gates and would charge the newly selected coupling tail, which a write in
* operation leaves to the tail bias filter.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvco_en vco_en 0 pwl(0 0 100p {vdd})
vmode mode 0 pwl(0 {vdd*first} {t_write} {vdd*first} {t_write+100p} {vdd*(1-first)})
vext ext 0 pwl(0 {vdd*(1-first)} {t_write} {vdd*(1-first)} {t_write+100p} {vdd*first})
vband0 band0 0 0
vband1 band1 0 {vdd}
vband2 band2 0 0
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

* Both runs hold the high mode for part of the time, so both step at 3.8 ps, 50 a
* cycle at 5.26 GHz. No kick: the first mode starts on its own about 22 ns after
* en_vco. The run ends 81 ns after the write.
foreach m 0 1
  alterparam first = $m
  reset
  tran 3.8p 331n 0 3.8p
  rusage time
  let vd = v(a_p) - v(a_n)
  wrdata mode_change_from_m{$m}.txt vd v(mode) v(xvco.xcore.bias_n) v(xvco.xcore.hold_b)
  destroy all
end
.endc
.end
