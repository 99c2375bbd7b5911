* Ten reference cycles on transistors from lock, both modes
.option num_threads=1
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/synth.spice
.param pumps_on=0 vi_start=0.9 ref_delay=0 fref=150e6 pumps_at=60n
.param high=1 b0=0 b1=0 b2=0

vdd vdd 0 {vdd}

* REFERENCE: 50 ohm source, 200 ps edges, pad and wire at the pin
vref ref_src 0 pulse(0 {vdd} {ref_delay} 200p 200p {0.5/fref-200p} {1/fref})
rref ref_src ref_in 50
cpad ref_in 0 200f

* PRESET LEVELS: N = 32 with ext low, N = 16 with ext high, Ip trim 320 uA
vband0 band0 0 {vdd*b0}
vband1 band1 0 {vdd*b1}
vband2 band2 0 {vdd*b2}
vmode mode 0 {vdd*high}
vext ext 0 {vdd*(1-high)}
vprog prog 0 0
vtrim1 trim1 0 {vdd}
ven en 0 {vdd}
* The oscillator is on from the operating point, so its varactor gates start
* at their bias. Enabled at t = 0 instead, the tank's fall from vdd drags the
* varactor references down for several hundred ns.
ven_vco en_vco 0 {vdd}
vpump en_pump 0 pwl(0 0 {pumps_at} 0 {pumps_at+100p} {vdd*pumps_on})
vpreset preset 0 0
vrst rst_n 0 {vdd}

xsynth ref_in lo_p lo_n clk_ctl clk_cnt out_of_window
+ band0 band1 band2 mode prog prog prog prog prog ext prog trim1
+ en en_vco en_pump preset rst_n vdd 0 synth

* MIXER LOAD AND CONTROLLER INPUTS
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
cctl clk_ctl 0 5f
ccnt clk_cnt 0 5f
cwin out_of_window 0 5f

* START
* A 20 ps current pulse in the selected mode's pattern gives the coils their
* initial currents (tank B against tank A in the high mode, with it in the low).
ikick_ap 0 xsynth.a_p pwl(0 0 5n 0 5.01n 3m 5.03n 3m 5.04n 0)
ikick_an xsynth.a_n 0 pwl(0 0 5n 0 5.01n 3m 5.03n 3m 5.04n 0)
ikick_bp xsynth.b_p 0 pwl(0 0 5n 0 5.01n {0.5m*(2*high-1)} 5.03n {0.5m*(2*high-1)} 5.04n 0)
ikick_bn 0 xsynth.b_n pwl(0 0 5n 0 5.01n {0.5m*(2*high-1)} 5.03n {0.5m*(2*high-1)} 5.04n 0)
.ic v(xsynth.vi)={vi_start} v(xsynth.vp)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach mode 1 0
  alterparam high = $mode
  let divide = 16 + 16 * $mode
  set divide_value = $&divide
  let span = 2.5 * divide
  set span_value = $&span
  alterparam ref_delay = 0

  * BAND: frequency at codes 0 and 7, nearest code by interpolation
  alterparam vi_start = 0.9
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  reset
  tran 4p 62n 0 4p
  let vd = v(xsynth.a_p) - v(xsynth.a_n)
  meas tran band0_t1 when vd=0 rise=1 td=40n
  meas tran band0_t2 when vd=0 rise=$span_value td=40n
  let f0 = ($span_value - 1) / (band0_t2 - band0_t1)
  set f0_value = $&f0
  destroy all
  alterparam b0 = 1
  alterparam b1 = 1
  alterparam b2 = 1
  reset
  tran 4p 62n 0 4p
  let vd = v(xsynth.a_p) - v(xsynth.a_n)
  meas tran band7_t1 when vd=0 rise=1 td=40n
  meas tran band7_t2 when vd=0 rise=$span_value td=40n
  let f7 = ($span_value - 1) / (band7_t2 - band7_t1)
  let f0 = $f0_value
  let target = $divide_value * 150e6
  let code = floor(7 * (f0 - target) / (f0 - f7) + 0.5)
  if code < 0
    let code = 0
  end
  if code > 7
    let code = 7
  end
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  set code_value = $&code
  set bit0_value = $&bit0
  set bit1_value = $&bit1
  set bit2_value = $&bit2
  set band_line = "$&f0 $&f7 $&code"
  destroy all

  * INTEGRAL NODE AT LOCK: frequency at vi 0.8 and 1.0 V on that code
  alterparam b0 = $bit0_value
  alterparam b1 = $bit1_value
  alterparam b2 = $bit2_value
  alterparam vi_start = 0.8
  reset
  tran 4p 62n 0 4p
  let vd = v(xsynth.a_p) - v(xsynth.a_n)
  meas tran vlo_t1 when vd=0 rise=1 td=40n
  meas tran vlo_t2 when vd=0 rise=$span_value td=40n
  let f_lo = ($span_value - 1) / (vlo_t2 - vlo_t1)
  set f_lo_value = $&f_lo
  destroy all
  alterparam vi_start = 1.0
  reset
  tran 4p 62n 0 4p
  let vd = v(xsynth.a_p) - v(xsynth.a_n)
  meas tran vhi_t1 when vd=0 rise=1 td=40n
  meas tran vhi_t2 when vd=0 rise=$span_value td=40n
  let f_hi = ($span_value - 1) / (vhi_t2 - vhi_t1)
  let f_lo = $f_lo_value
  let target = $divide_value * 150e6
  let vi_lock = 0.8 + 0.2 * (target - f_lo) / (f_hi - f_lo)
  set vi_lock_value = $&vi_lock
  set vi_line = "$&f_lo $&f_hi $&vi_lock"

  * ONE SECANT STEP ON VI, BECAUSE THE C-V CURVE BENDS
  let slope = (f_hi - f_lo) / 0.2
  set slope_value = $&slope
  destroy all
  alterparam vi_start = $vi_lock_value
  reset
  tran 4p 62n 0 4p
  let vd = v(xsynth.a_p) - v(xsynth.a_n)
  meas tran mid_t1 when vd=0 rise=1 td=40n
  meas tran mid_t2 when vd=0 rise=$span_value td=40n
  let f_mid = ($span_value - 1) / (mid_t2 - mid_t1)
  let vi_lock = $vi_lock_value + ($divide_value * 150e6 - f_mid) / $slope_value
  set vi_lock_value = $&vi_lock
  destroy all

  * EDGE TIMES AT LOCK, TO PLACE DIV 50 PS LATE AT THE FIRST EDGE AFTER 55 NS
  alterparam vi_start = $vi_lock_value
  reset
  tran 4p 62n 0 4p
  meas tran cal_fb when v(xsynth.fb)=0.9 rise=1 td=55n
  meas tran cal_ref when v(xsynth.ref)=0.9 rise=1 td=40n
  let period = 1 / 150e6
  let delay = cal_fb - 50e-12 - cal_ref
  let delay = delay - period * floor(delay / period)
  set ref_delay_value = $&delay
  echo "$band_line $vi_line $vi_lock_value $&delay" > cycles_cal_m{$mode}.txt
  destroy all

  * TEN CYCLES FROM 60 NS, WHEN THE PUMPS START
  * The tank is left 60 ns after enable to settle its swing and varactor bias first.
  alterparam vi_start = $vi_lock_value
  alterparam ref_delay = $ref_delay_value
  alterparam pumps_on = 1
  reset
  tran 4p 140n 0 4p
  let vd = v(xsynth.a_p) - v(xsynth.a_n)
  let lo = v(lo_p) - v(lo_n)
  let supply = -i(vdd)
  wrdata cycles_run_m{$mode}.txt v(xsynth.ref) v(xsynth.fb) vd lo supply
  alterparam pumps_on = 0
  destroy all
end
.endc
.end
