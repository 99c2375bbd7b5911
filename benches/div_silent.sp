div_silent: divider with the tank silent, with a 5 mV residual, and with the smallest swing
.option num_threads=1
.param fin=4.8g vamp=0 vcm=1.0 tie=0
.include $ROOT/spice/divider.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibuf vdd ib_buf 25u
icml vdd ib_cml 25u

* TANK STAND-IN HELD AT ITS COMMON MODE, 50 OHM PER SIDE
* tie=1 pins the tank to vdd, as with the oscillator disabled
vsp sp 0 sin({vcm+tie*(vdd-vcm)} {vamp} {fin} 0 0 0) ac 1
vsn sn 0 sin({vcm+tie*(vdd-vcm)} {vamp} {fin} 0 0 180)
rsp sp in_p 50
rsn sn in_n 50

* N = 32
xdiv in_p in_n fb 0 0 0 0 0 0 ib_buf ib_cml vdd 0 divider

* FB LOAD: PFD INPUT, CLK_CNT DIVIDER, WIRE
cpfd fb 0 5f
cwfb fb 0 10f
xcnt fb cnt vdd vdd 0 tspc_div2

.control
set num_threads=1

* INPUT CAPACITANCE OF DIV_BUFFER AT 4.8 GHZ, IN_N AC GROUNDED THROUGH ITS 50 OHM
ac lin 1 4.8g 4.8g
let yin = -i(vsp)/v(in_p)
let cin = imag(yin)/(2*pi*4.8e9)*1e15
echo input_cap_ff = $&cin

* SILENT FOR 1 US
tran 4.1p 1u 0 4.1p
let high1 = v(fb) gt 0.9
let n1 = length(high1)
let step1 = high1[1,n1-1] - high1[0,n1-2]
let rises1 = mean(step1 gt 0.5) * (n1 - 1)
echo silent_fb_edges = $&rises1

* SILENT WITH THE TANK AT VDD FOR 200 NS
alterparam tie=1
reset
tran 4.1p 200n 0 4.1p
let high4 = v(fb) gt 0.9
let n4 = length(high4)
let step4 = high4[1,n4-1] - high4[0,n4-2]
let rises4 = mean(step4 gt 0.5) * (n4 - 1)
echo silent_vdd_fb_edges = $&rises4

* SILENT WITH THE TANK AT 0.85 V FOR 200 NS
alterparam tie=0
alterparam vcm=0.85
reset
tran 4.1p 200n 0 4.1p
let high5 = v(fb) gt 0.9
let n5 = length(high5)
let step5 = high5[1,n5-1] - high5[0,n5-2]
let rises5 = mean(step5 gt 0.5) * (n5 - 1)
echo silent_low_cm_fb_edges = $&rises5

* 5 MV PEAK RESIDUAL AT 4.8 GHZ FOR 200 NS
alterparam vcm=1.0
alterparam vamp=0.005
reset
tran 4.1p 200n 0 4.1p
let high2 = v(fb) gt 0.9
let n2 = length(high2)
let step2 = high2[1,n2-1] - high2[0,n2-2]
let rises2 = mean(step2 gt 0.5) * (n2 - 1)
echo residual_fb_edges = $&rises2

* SMALLEST SWING, 0.15 V PEAK PER SIDE AT 4.62 GHZ
alterparam vamp=0.15
alterparam fin=4.62g
reset
tran 4.3p 40n 0 4.3p
meas tran tin3 trig v(in_p) val=1.0 rise=20 targ v(in_p) val=1.0 rise=60
meas tran tfb3 trig v(fb) val=0.9 rise=2 targ v(fb) val=0.9 rise=4
if tin3 > 0 and tfb3 > 0
  let cyc3 = (tfb3/2)/(tin3/40)
* a period more than 0.05 cycles off an integer also counts as an error
  let err3 = abs(floor(cyc3 + 0.5) - 32) + floor(abs(cyc3 - floor(cyc3 + 0.5)) * 20)
  echo small_swing_cycles = $&cyc3
  echo small_swing_count_error = $&err3
else
  echo small_swing_count_error failed
end
.endc
.end
