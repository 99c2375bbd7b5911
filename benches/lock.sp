* Whole transistor loop at 4.80 GHz settling from a phase and vi error
.option num_threads=1
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/synth.spice
.param pumps_on=0 vi_start=0.9 ref_delay=0 fref=150e6 pumps_at=60n

vdd vdd 0 {vdd}

* REFERENCE: 50 ohm source, 200 ps edges, pad and wire at the pin
vref ref_src 0 pulse(0 {vdd} {ref_delay} 200p 200p {0.5/fref-200p} {1/fref})
rref ref_src ref_in 50
cpad ref_in 0 200f

* PRESET LEVELS: band code 1, high mode, N = 32, Ip trim 320 uA
vband0 band0 0 {vdd}
vband1 band1 0 0
vband2 band2 0 0
vmode mode 0 {vdd}
vprog prog 0 0
vtrim1 trim1 0 {vdd}
ven en 0 {vdd}
* The oscillator is on from the operating point, so its varactor gates start
* at their bias. Enabled at t = 0 instead, the tank's fall from vdd drags the
* varactor references down for several hundred ns.
ven_vco en_vco 0 {vdd}
* The pumps are enabled at 60 ns, as the controller does in CLOSE, after the
* tank has settled its swing and varactor bias and the PFD has seen REF and DIV.
vpump en_pump 0 pwl(0 0 {pumps_at} 0 {pumps_at+100p} {vdd*pumps_on})
vpreset preset 0 0
vrst rst_n 0 {vdd}

xsynth ref_in lo_p lo_n clk_ctl clk_cnt out_of_window
+ band0 band1 band2 mode prog prog prog prog prog prog prog trim1
+ en en_vco en_pump preset rst_n vdd 0 synth

* MIXER LOAD AND CONTROLLER INPUTS
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
cctl clk_ctl 0 5f
ccnt clk_cnt 0 5f
cwin out_of_window 0 5f

* START
* The coils are DC shorts, so the tank cannot be given an initial voltage.
* A 20 ps current pulse in the antiphase pattern, once the core is biased,
* gives the coils their initial currents instead.
ikick_ap 0 xsynth.a_p pwl(0 0 5n 0 5.01n 3m 5.03n 3m 5.04n 0)
ikick_an xsynth.a_n 0 pwl(0 0 5n 0 5.01n 3m 5.03n 3m 5.04n 0)
ikick_bp xsynth.b_p 0 pwl(0 0 5n 0 5.01n 0.5m 5.03n 0.5m 5.04n 0)
ikick_bn 0 xsynth.b_n pwl(0 0 5n 0 5.01n 0.5m 5.03n 0.5m 5.04n 0)
.ic v(xsynth.vi)={vi_start} v(xsynth.vp)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OSCILLATOR GAIN WITH THE PUMPS OFF
alterparam vi_start = 0.8
reset
tran 4p 62n 0 4p
let vd = v(xsynth.a_p) - v(xsynth.a_n)
meas tran cal_lo_t1 when vd=0 rise=1 td=40n
meas tran cal_lo_t2 when vd=0 rise=81 td=40n
let f_lo = 80 / (cal_lo_t2 - cal_lo_t1)
set f_lo_value = $&f_lo
destroy all
alterparam vi_start = 1.0
reset
tran 4p 62n 0 4p
let vd = v(xsynth.a_p) - v(xsynth.a_n)
meas tran cal_hi_t1 when vd=0 rise=1 td=40n
meas tran cal_hi_t2 when vd=0 rise=81 td=40n
let f_hi = 80 / (cal_hi_t2 - cal_hi_t1)
let f_lo = $f_lo_value
let f_target = 32 * 150e6
let vi_first = 0.8 + 0.2 * (f_target - f_lo) / (f_hi - f_lo)
let slope = (f_hi - f_lo) / 0.2
set slope_value = $&slope
set f_hi_value = $&f_hi
set vi_first_value = $&vi_first
destroy all

* one secant step at the first estimate, because the C-V curve bends
alterparam vi_start = $vi_first_value
reset
tran 4p 62n 0 4p
let vd = v(xsynth.a_p) - v(xsynth.a_n)
meas tran cal_mid_t1 when vd=0 rise=1 td=40n
meas tran cal_mid_t2 when vd=0 rise=81 td=40n
let f_mid = 80 / (cal_mid_t2 - cal_mid_t1)
let vi_lock = $vi_first_value + (32 * 150e6 - f_mid) / $slope_value
let start = vi_lock - 0.06
set vi_start_value = $&start
set calibration = "$f_lo_value $f_hi_value $&vi_lock $&start"
destroy all

* EDGE TIMES AT THE START VALUE, TO PLACE DIV 300 PS LATE AT THE FIRST EDGE AFTER 55 NS
alterparam vi_start = $vi_start_value
reset
tran 4p 62n 0 4p
meas tran cal_fb when v(xsynth.fb)=0.9 rise=1 td=55n
meas tran cal_ref when v(xsynth.ref)=0.9 rise=1 td=40n
let period = 1 / 150e6
let delay = cal_fb - 0.3e-9 - cal_ref
let delay = delay - period * floor(delay / period)
set ref_delay_value = $&delay
echo "$calibration $&delay" > lock_cal.txt
destroy all

* LOCK RUN
alterparam ref_delay = $ref_delay_value
alterparam pumps_on = 1
reset
tran 4p 1.06u 0 4p
wrdata lock_run.txt v(xsynth.ref) v(xsynth.fb) v(xsynth.vi) v(xsynth.vp)
.endc
.end
