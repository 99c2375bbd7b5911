* Divider on the oscillator's tank A, codes 0 and 7 of each mode
.option num_threads=1 method=trap
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.param mode_sel=0 band_sel=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vvco_en vco_en 0 pwl(0 0 100p {vdd})
vmode mode 0 {vdd*mode_sel}
vext ext 0 {vdd*(1-mode_sel)}
vband0 band0 0 {vdd*band_sel}
vband1 band1 0 {vdd*band_sel}
vband2 band2 0 {vdd*band_sel}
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

* KICK in the selected mode's pattern, 10 ns after enable
ikick_ap 0 a_p pwl(0 0 10n 0 10.01n 3m 10.03n 3m 10.04n 0)
ikick_an a_n 0 pwl(0 0 10n 0 10.01n 3m 10.03n 3m 10.04n 0)
ikick_bp 0 b_p pwl(0 0 10n 0 10.01n {0.5m*(2*mode_sel-1)} 10.03n {0.5m*(2*mode_sel-1)} 10.04n 0)
ikick_bn b_n 0 pwl(0 0 10n 0 10.01n {0.5m*(2*mode_sel-1)} 10.03n {0.5m*(2*mode_sel-1)} 10.04n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOW MODE AT CODES 0 AND 7, THEN THE HIGH MODE AT THE SEARCH TOP (CODE 0) AND CODE 7
* Steps give 50 a cycle at 2.5 and 5.1 GHz. Swings are read over the last 20 ns.
set case_names = ( low_c0 low_c7 high_c0 high_c7 )
set case_modes = ( 0 0 1 1 )
set case_bands = ( 0 1 0 1 )
set case_steps = ( 8p 8p 3.9p 3.9p )
set index = 0
repeat 4
  let next = $index + 1
  set index = $&next
  set case = $case_names[$index]
  set step = $case_steps[$index]
  alterparam mode_sel = $case_modes[$index]
  alterparam band_sel = $case_bands[$index]
  reset
  tran $step 100n 0 $step
  meas tran ap_max max v(a_p) from=80n to=100n
  meas tran ap_min min v(a_p) from=80n to=100n
  meas tran an_max max v(a_n) from=80n to=100n
  meas tran an_min min v(a_n) from=80n to=100n
  meas tran gate_max max v(xdiv.xcore.xbuf.gp) from=80n to=100n
  meas tran gate_min min v(xdiv.xcore.xbuf.gp) from=80n to=100n
  meas tran ck_max max v(xdiv.xcore.ck_p) from=80n to=100n
  meas tran ck_min min v(xdiv.xcore.ck_p) from=80n to=100n
* smaller side
  let swing = (ap_max - ap_min)/2
  if an_max - an_min < ap_max - ap_min
    let swing = (an_max - an_min)/2
  end
  let mid = (ap_max + ap_min)/2
  let gate = (gate_max - gate_min)/2
  let clock = (ck_max - ck_min)/2
  echo {$case}_swing_v = $&swing
  echo {$case}_mid_v = $&mid
  echo {$case}_gate_swing_v = $&gate
  echo {$case}_clock_swing_v = $&clock
  wrdata divcount_{$case}.txt v(a_p)-v(a_n) v(fb)
  destroy all
end
rusage totcputime
.endc
.end
