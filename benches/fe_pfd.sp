fe_pfd reference buffer, PFD and phase window from a 50 ohm reference
.option num_threads=1
.param period=6.666667e-9
.param first=1.25e-9
.param trim=0

* SUPPLIES, ONE PER CELL FOR THE CURRENTS
vsupply_ref vdd_ref 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}
vsupply_window vdd_window 0 {vdd}
vground vss 0 0

* REFERENCE, 50 OHM AND PAD
* The source starts at mid-supply, so the coupling capacitor starts near its settled charge.
vref_source ref_source ref_start pulse(0 {vdd} 1n 200p 200p 3.133333n {period})
vref_start ref_start 0 pwl(0 {vdd/2} 0.4n {vdd/2} 0.6n 0)
rref_source ref_source ref_pad 50
cref_pad ref_pad 0 200f
xref ref_pad ref_clk vdd_ref vss ref_buffer
cref_clk_load ref_clk 0 7f

* FEEDBACK CLOCK, ONE EDGE A CYCLE AT A SET OFFSET
* Cycles 0 to 5 sit at zero offset. From cycle 6 every fourth cycle is offset by +40, -40,
* +100, -100, +250, -250, +150 and +200 ps, so the window clears between cases.
vdiv_source div_source 0 pwl(0 0
+ {first+0*period+0e-12+trim-50e-12} 0 {first+0*period+0e-12+trim+50e-12} {vdd} {first+0*period+0e-12+trim+period/2-50e-12} {vdd} {first+0*period+0e-12+trim+period/2+50e-12} 0
+ {first+1*period+0e-12+trim-50e-12} 0 {first+1*period+0e-12+trim+50e-12} {vdd} {first+1*period+0e-12+trim+period/2-50e-12} {vdd} {first+1*period+0e-12+trim+period/2+50e-12} 0
+ {first+2*period+0e-12+trim-50e-12} 0 {first+2*period+0e-12+trim+50e-12} {vdd} {first+2*period+0e-12+trim+period/2-50e-12} {vdd} {first+2*period+0e-12+trim+period/2+50e-12} 0
+ {first+3*period+0e-12+trim-50e-12} 0 {first+3*period+0e-12+trim+50e-12} {vdd} {first+3*period+0e-12+trim+period/2-50e-12} {vdd} {first+3*period+0e-12+trim+period/2+50e-12} 0
+ {first+4*period+0e-12+trim-50e-12} 0 {first+4*period+0e-12+trim+50e-12} {vdd} {first+4*period+0e-12+trim+period/2-50e-12} {vdd} {first+4*period+0e-12+trim+period/2+50e-12} 0
+ {first+5*period+0e-12+trim-50e-12} 0 {first+5*period+0e-12+trim+50e-12} {vdd} {first+5*period+0e-12+trim+period/2-50e-12} {vdd} {first+5*period+0e-12+trim+period/2+50e-12} 0
+ {first+6*period+40e-12+trim-50e-12} 0 {first+6*period+40e-12+trim+50e-12} {vdd} {first+6*period+40e-12+trim+period/2-50e-12} {vdd} {first+6*period+40e-12+trim+period/2+50e-12} 0
+ {first+7*period+0e-12+trim-50e-12} 0 {first+7*period+0e-12+trim+50e-12} {vdd} {first+7*period+0e-12+trim+period/2-50e-12} {vdd} {first+7*period+0e-12+trim+period/2+50e-12} 0
+ {first+8*period+0e-12+trim-50e-12} 0 {first+8*period+0e-12+trim+50e-12} {vdd} {first+8*period+0e-12+trim+period/2-50e-12} {vdd} {first+8*period+0e-12+trim+period/2+50e-12} 0
+ {first+9*period+0e-12+trim-50e-12} 0 {first+9*period+0e-12+trim+50e-12} {vdd} {first+9*period+0e-12+trim+period/2-50e-12} {vdd} {first+9*period+0e-12+trim+period/2+50e-12} 0
+ {first+10*period-40e-12+trim-50e-12} 0 {first+10*period-40e-12+trim+50e-12} {vdd} {first+10*period-40e-12+trim+period/2-50e-12} {vdd} {first+10*period-40e-12+trim+period/2+50e-12} 0
+ {first+11*period+0e-12+trim-50e-12} 0 {first+11*period+0e-12+trim+50e-12} {vdd} {first+11*period+0e-12+trim+period/2-50e-12} {vdd} {first+11*period+0e-12+trim+period/2+50e-12} 0
+ {first+12*period+0e-12+trim-50e-12} 0 {first+12*period+0e-12+trim+50e-12} {vdd} {first+12*period+0e-12+trim+period/2-50e-12} {vdd} {first+12*period+0e-12+trim+period/2+50e-12} 0
+ {first+13*period+0e-12+trim-50e-12} 0 {first+13*period+0e-12+trim+50e-12} {vdd} {first+13*period+0e-12+trim+period/2-50e-12} {vdd} {first+13*period+0e-12+trim+period/2+50e-12} 0
+ {first+14*period+100e-12+trim-50e-12} 0 {first+14*period+100e-12+trim+50e-12} {vdd} {first+14*period+100e-12+trim+period/2-50e-12} {vdd} {first+14*period+100e-12+trim+period/2+50e-12} 0
+ {first+15*period+0e-12+trim-50e-12} 0 {first+15*period+0e-12+trim+50e-12} {vdd} {first+15*period+0e-12+trim+period/2-50e-12} {vdd} {first+15*period+0e-12+trim+period/2+50e-12} 0
+ {first+16*period+0e-12+trim-50e-12} 0 {first+16*period+0e-12+trim+50e-12} {vdd} {first+16*period+0e-12+trim+period/2-50e-12} {vdd} {first+16*period+0e-12+trim+period/2+50e-12} 0
+ {first+17*period+0e-12+trim-50e-12} 0 {first+17*period+0e-12+trim+50e-12} {vdd} {first+17*period+0e-12+trim+period/2-50e-12} {vdd} {first+17*period+0e-12+trim+period/2+50e-12} 0
+ {first+18*period-100e-12+trim-50e-12} 0 {first+18*period-100e-12+trim+50e-12} {vdd} {first+18*period-100e-12+trim+period/2-50e-12} {vdd} {first+18*period-100e-12+trim+period/2+50e-12} 0
+ {first+19*period+0e-12+trim-50e-12} 0 {first+19*period+0e-12+trim+50e-12} {vdd} {first+19*period+0e-12+trim+period/2-50e-12} {vdd} {first+19*period+0e-12+trim+period/2+50e-12} 0
+ {first+20*period+0e-12+trim-50e-12} 0 {first+20*period+0e-12+trim+50e-12} {vdd} {first+20*period+0e-12+trim+period/2-50e-12} {vdd} {first+20*period+0e-12+trim+period/2+50e-12} 0
+ {first+21*period+0e-12+trim-50e-12} 0 {first+21*period+0e-12+trim+50e-12} {vdd} {first+21*period+0e-12+trim+period/2-50e-12} {vdd} {first+21*period+0e-12+trim+period/2+50e-12} 0
+ {first+22*period+250e-12+trim-50e-12} 0 {first+22*period+250e-12+trim+50e-12} {vdd} {first+22*period+250e-12+trim+period/2-50e-12} {vdd} {first+22*period+250e-12+trim+period/2+50e-12} 0
+ {first+23*period+0e-12+trim-50e-12} 0 {first+23*period+0e-12+trim+50e-12} {vdd} {first+23*period+0e-12+trim+period/2-50e-12} {vdd} {first+23*period+0e-12+trim+period/2+50e-12} 0
+ {first+24*period+0e-12+trim-50e-12} 0 {first+24*period+0e-12+trim+50e-12} {vdd} {first+24*period+0e-12+trim+period/2-50e-12} {vdd} {first+24*period+0e-12+trim+period/2+50e-12} 0
+ {first+25*period+0e-12+trim-50e-12} 0 {first+25*period+0e-12+trim+50e-12} {vdd} {first+25*period+0e-12+trim+period/2-50e-12} {vdd} {first+25*period+0e-12+trim+period/2+50e-12} 0
+ {first+26*period-250e-12+trim-50e-12} 0 {first+26*period-250e-12+trim+50e-12} {vdd} {first+26*period-250e-12+trim+period/2-50e-12} {vdd} {first+26*period-250e-12+trim+period/2+50e-12} 0
+ {first+27*period+0e-12+trim-50e-12} 0 {first+27*period+0e-12+trim+50e-12} {vdd} {first+27*period+0e-12+trim+period/2-50e-12} {vdd} {first+27*period+0e-12+trim+period/2+50e-12} 0
+ {first+28*period+0e-12+trim-50e-12} 0 {first+28*period+0e-12+trim+50e-12} {vdd} {first+28*period+0e-12+trim+period/2-50e-12} {vdd} {first+28*period+0e-12+trim+period/2+50e-12} 0
+ {first+29*period+0e-12+trim-50e-12} 0 {first+29*period+0e-12+trim+50e-12} {vdd} {first+29*period+0e-12+trim+period/2-50e-12} {vdd} {first+29*period+0e-12+trim+period/2+50e-12} 0
+ {first+30*period+150e-12+trim-50e-12} 0 {first+30*period+150e-12+trim+50e-12} {vdd} {first+30*period+150e-12+trim+period/2-50e-12} {vdd} {first+30*period+150e-12+trim+period/2+50e-12} 0
+ {first+31*period+0e-12+trim-50e-12} 0 {first+31*period+0e-12+trim+50e-12} {vdd} {first+31*period+0e-12+trim+period/2-50e-12} {vdd} {first+31*period+0e-12+trim+period/2+50e-12} 0
+ {first+32*period+0e-12+trim-50e-12} 0 {first+32*period+0e-12+trim+50e-12} {vdd} {first+32*period+0e-12+trim+period/2-50e-12} {vdd} {first+32*period+0e-12+trim+period/2+50e-12} 0
+ {first+33*period+0e-12+trim-50e-12} 0 {first+33*period+0e-12+trim+50e-12} {vdd} {first+33*period+0e-12+trim+period/2-50e-12} {vdd} {first+33*period+0e-12+trim+period/2+50e-12} 0
+ {first+34*period+200e-12+trim-50e-12} 0 {first+34*period+200e-12+trim+50e-12} {vdd} {first+34*period+200e-12+trim+period/2-50e-12} {vdd} {first+34*period+200e-12+trim+period/2+50e-12} 0
+ {first+35*period+0e-12+trim-50e-12} 0 {first+35*period+0e-12+trim+50e-12} {vdd} {first+35*period+0e-12+trim+period/2-50e-12} {vdd} {first+35*period+0e-12+trim+period/2+50e-12} 0
+ {first+36*period+0e-12+trim-50e-12} 0 {first+36*period+0e-12+trim+50e-12} {vdd} {first+36*period+0e-12+trim+period/2-50e-12} {vdd} {first+36*period+0e-12+trim+period/2+50e-12} 0
+ {first+37*period+0e-12+trim-50e-12} 0 {first+37*period+0e-12+trim+50e-12} {vdd} {first+37*period+0e-12+trim+period/2-50e-12} {vdd} {first+37*period+0e-12+trim+period/2+50e-12} 0
+ {first+38*period+0e-12+trim-50e-12} 0 {first+38*period+0e-12+trim+50e-12} {vdd} {first+38*period+0e-12+trim+period/2-50e-12} {vdd} {first+38*period+0e-12+trim+period/2+50e-12} 0)
rdiv_source div_source div 500
cdiv_wire div 0 3f

* CONTROLLER CLOCK, REFERENCE DIVIDED BY 2
vclk_source clk_source 0 pulse(0 {vdd} 1.36n 80p 80p 6.586667n {2*period})
rclk_source clk_source clk 500
cclk_wire clk 0 3f

* CELLS UNDER TEST
xpfd ref_clk div up dn upb dnb vdd_pfd vss pfd
xwindow up dn clk out_of_window vdd_window vss phase_window

* PUMP SWITCH GATES AND WIRE ESTIMATES
cup_pumps up 0 15f
cdn_pumps dn 0 15f
cupb_pumps upb 0 15f
cdnb_pumps dnb 0 15f
cup_wire up 0 4f
cdn_wire dn 0 4f
cupb_wire upb 0 3f
cdnb_wire dnb 0 3f
cwindow_wire out_of_window 0 5f

.control
set num_threads=1

* TRIM THE FEEDBACK EDGE TO ZERO OFFSET AT THE PFD PINS
tran 5p 24n 0 5p
let half = v(vdd_pfd)[0] / 2
meas tran ref_trim when v(ref_clk)=$&half rise=3
meas tran div_trim when v(div)=$&half rise=3
let correction = ref_trim - div_trim
alterparam trim = $&correction
reset

tran 5p 258n 0 5p
let half = v(vdd_pfd)[0] / 2

* PFD INPUT OFFSETS AND PULSE WIDTHS
meas tran ref_at_zero when v(ref_clk)=$&half rise=1 from=2.0650e-08
meas tran div_at_zero when v(div)=$&half rise=1 from=2.0650e-08
meas tran up_zero trig v(up) val=$&half rise=1 td=2.0650e-08 targ v(up) val=$&half fall=1 td=2.0650e-08
meas tran dn_zero trig v(dn) val=$&half rise=1 td=2.0650e-08 targ v(dn) val=$&half fall=1 td=2.0650e-08
let offset_zero = (div_at_zero - ref_at_zero) * 1e12
let up_minus_dn_zero = (up_zero - dn_zero) * 1e12
echo offset_zero_ps = $&offset_zero
echo up_minus_dn_zero_ps = $&up_minus_dn_zero

meas tran ref_at_p40 when v(ref_clk)=$&half rise=1 from=4.0650e-08
meas tran div_at_p40 when v(div)=$&half rise=1 from=4.0650e-08
meas tran up_p40 trig v(up) val=$&half rise=1 td=4.0650e-08 targ v(up) val=$&half fall=1 td=4.0650e-08
meas tran dn_p40 trig v(dn) val=$&half rise=1 td=4.0650e-08 targ v(dn) val=$&half fall=1 td=4.0650e-08
let offset_p40 = (div_at_p40 - ref_at_p40) * 1e12
let up_minus_dn_p40 = (up_p40 - dn_p40) * 1e12
echo offset_p40_ps = $&offset_p40
echo up_minus_dn_p40_ps = $&up_minus_dn_p40

meas tran ref_at_m40 when v(ref_clk)=$&half rise=1 from=6.7317e-08
meas tran div_at_m40 when v(div)=$&half rise=1 from=6.7317e-08
meas tran up_m40 trig v(up) val=$&half rise=1 td=6.7317e-08 targ v(up) val=$&half fall=1 td=6.7317e-08
meas tran dn_m40 trig v(dn) val=$&half rise=1 td=6.7317e-08 targ v(dn) val=$&half fall=1 td=6.7317e-08
let offset_m40 = (div_at_m40 - ref_at_m40) * 1e12
let up_minus_dn_m40 = (up_m40 - dn_m40) * 1e12
echo offset_m40_ps = $&offset_m40
echo up_minus_dn_m40_ps = $&up_minus_dn_m40

meas tran ref_at_p100 when v(ref_clk)=$&half rise=1 from=9.3983e-08
meas tran div_at_p100 when v(div)=$&half rise=1 from=9.3983e-08
meas tran up_p100 trig v(up) val=$&half rise=1 td=9.3983e-08 targ v(up) val=$&half fall=1 td=9.3983e-08
meas tran dn_p100 trig v(dn) val=$&half rise=1 td=9.3983e-08 targ v(dn) val=$&half fall=1 td=9.3983e-08
let offset_p100 = (div_at_p100 - ref_at_p100) * 1e12
let up_minus_dn_p100 = (up_p100 - dn_p100) * 1e12
echo offset_p100_ps = $&offset_p100
echo up_minus_dn_p100_ps = $&up_minus_dn_p100

meas tran ref_at_m100 when v(ref_clk)=$&half rise=1 from=1.2065e-07
meas tran div_at_m100 when v(div)=$&half rise=1 from=1.2065e-07
meas tran up_m100 trig v(up) val=$&half rise=1 td=1.2065e-07 targ v(up) val=$&half fall=1 td=1.2065e-07
meas tran dn_m100 trig v(dn) val=$&half rise=1 td=1.2065e-07 targ v(dn) val=$&half fall=1 td=1.2065e-07
let offset_m100 = (div_at_m100 - ref_at_m100) * 1e12
let up_minus_dn_m100 = (up_m100 - dn_m100) * 1e12
echo offset_m100_ps = $&offset_m100
echo up_minus_dn_m100_ps = $&up_minus_dn_m100

meas tran ref_at_p250 when v(ref_clk)=$&half rise=1 from=1.4732e-07
meas tran div_at_p250 when v(div)=$&half rise=1 from=1.4732e-07
meas tran up_p250 trig v(up) val=$&half rise=1 td=1.4732e-07 targ v(up) val=$&half fall=1 td=1.4732e-07
meas tran dn_p250 trig v(dn) val=$&half rise=1 td=1.4732e-07 targ v(dn) val=$&half fall=1 td=1.4732e-07
let offset_p250 = (div_at_p250 - ref_at_p250) * 1e12
let up_minus_dn_p250 = (up_p250 - dn_p250) * 1e12
echo offset_p250_ps = $&offset_p250
echo up_minus_dn_p250_ps = $&up_minus_dn_p250

meas tran ref_at_m250 when v(ref_clk)=$&half rise=1 from=1.7398e-07
meas tran div_at_m250 when v(div)=$&half rise=1 from=1.7398e-07
meas tran up_m250 trig v(up) val=$&half rise=1 td=1.7398e-07 targ v(up) val=$&half fall=1 td=1.7398e-07
meas tran dn_m250 trig v(dn) val=$&half rise=1 td=1.7398e-07 targ v(dn) val=$&half fall=1 td=1.7398e-07
let offset_m250 = (div_at_m250 - ref_at_m250) * 1e12
let up_minus_dn_m250 = (up_m250 - dn_m250) * 1e12
echo offset_m250_ps = $&offset_m250
echo up_minus_dn_m250_ps = $&up_minus_dn_m250

meas tran ref_at_p150 when v(ref_clk)=$&half rise=1 from=2.0065e-07
meas tran div_at_p150 when v(div)=$&half rise=1 from=2.0065e-07
meas tran up_p150 trig v(up) val=$&half rise=1 td=2.0065e-07 targ v(up) val=$&half fall=1 td=2.0065e-07
meas tran dn_p150 trig v(dn) val=$&half rise=1 td=2.0065e-07 targ v(dn) val=$&half fall=1 td=2.0065e-07
let offset_p150 = (div_at_p150 - ref_at_p150) * 1e12
let up_minus_dn_p150 = (up_p150 - dn_p150) * 1e12
echo offset_p150_ps = $&offset_p150
echo up_minus_dn_p150_ps = $&up_minus_dn_p150

meas tran ref_at_p200 when v(ref_clk)=$&half rise=1 from=2.2732e-07
meas tran div_at_p200 when v(div)=$&half rise=1 from=2.2732e-07
meas tran up_p200 trig v(up) val=$&half rise=1 td=2.2732e-07 targ v(up) val=$&half fall=1 td=2.2732e-07
meas tran dn_p200 trig v(dn) val=$&half rise=1 td=2.2732e-07 targ v(dn) val=$&half fall=1 td=2.2732e-07
let offset_p200 = (div_at_p200 - ref_at_p200) * 1e12
let up_minus_dn_p200 = (up_p200 - dn_p200) * 1e12
echo offset_p200_ps = $&offset_p200
echo up_minus_dn_p200_ps = $&up_minus_dn_p200

let overlap = (up_zero + dn_zero) / 2 * 1e12
echo reset_overlap_ps = $&overlap

* WINDOW CASES
meas tran window_zero max v(out_of_window) from=1.4133e-08 to=4.0800e-08
let rose = window_zero gt half
echo window_rose_zero = $&rose
meas tran window_p40 max v(out_of_window) from=4.0800e-08 to=4.7467e-08
meas tran window_end_p40 find v(out_of_window) at=6.7417e-08
let rose = window_p40 gt half
let left = window_end_p40 gt half
echo window_rose_p40 = $&rose
echo window_stuck_p40 = $&left
meas tran window_m40 max v(out_of_window) from=6.7467e-08 to=7.4133e-08
meas tran window_end_m40 find v(out_of_window) at=9.4083e-08
let rose = window_m40 gt half
let left = window_end_m40 gt half
echo window_rose_m40 = $&rose
echo window_stuck_m40 = $&left
meas tran window_p100 max v(out_of_window) from=9.4133e-08 to=1.0080e-07
meas tran window_end_p100 find v(out_of_window) at=1.2075e-07
let rose = window_p100 gt half
let left = window_end_p100 gt half
echo window_rose_p100 = $&rose
echo window_stuck_p100 = $&left
meas tran window_m100 max v(out_of_window) from=1.2080e-07 to=1.2747e-07
meas tran window_end_m100 find v(out_of_window) at=1.4742e-07
let rose = window_m100 gt half
let left = window_end_m100 gt half
echo window_rose_m100 = $&rose
echo window_stuck_m100 = $&left
meas tran window_p250 max v(out_of_window) from=1.4747e-07 to=1.5413e-07
meas tran window_end_p250 find v(out_of_window) at=1.7408e-07
let rose = window_p250 gt half
let left = window_end_p250 gt half
echo window_rose_p250 = $&rose
echo window_stuck_p250 = $&left
meas tran window_m250 max v(out_of_window) from=1.7413e-07 to=1.8080e-07
meas tran window_end_m250 find v(out_of_window) at=2.0075e-07
let rose = window_m250 gt half
let left = window_end_m250 gt half
echo window_rose_m250 = $&rose
echo window_stuck_m250 = $&left
meas tran window_p150 max v(out_of_window) from=2.0080e-07 to=2.0747e-07
meas tran window_end_p150 find v(out_of_window) at=2.2742e-07
let rose = window_p150 gt half
let left = window_end_p150 gt half
echo window_rose_p150 = $&rose
echo window_stuck_p150 = $&left
meas tran window_p200 max v(out_of_window) from=2.2747e-07 to=2.3413e-07
meas tran window_end_p200 find v(out_of_window) at=2.5408e-07
let rose = window_p200 gt half
let left = window_end_p200 gt half
echo window_rose_p200 = $&rose
echo window_stuck_p200 = $&left

* WINDOW TIMING FOR THE 250 PS CASE
meas tran set_at when v(out_of_window)=$&half rise=1 from=1.4747e-07
meas tran clear_at when v(out_of_window)=$&half fall=1 from=1.4747e-07
meas tran read_at when v(clk)=$&half rise=1 from=set_at
meas tran fall_before when v(clk)=$&half fall=1 from=read_at
let set_delay = (set_at - ref_at_p250) * 1e12
let clear_delay = (clear_at - fall_before) * 1e12
echo window_set_after_ref_ps = $&set_delay
echo window_clear_after_clk_fall_ps = $&clear_delay

* OUTPUT PAIR ALIGNMENT AT ZERO OFFSET
meas tran up_rise when v(up)=$&half rise=1 from=21.75n
meas tran upb_fall when v(upb)=$&half fall=1 from=21.75n
meas tran up_fall when v(up)=$&half fall=1 from=21.75n
meas tran upb_rise when v(upb)=$&half rise=1 from=21.75n
meas tran dn_rise when v(dn)=$&half rise=1 from=21.75n
meas tran dnb_fall when v(dnb)=$&half fall=1 from=21.75n
meas tran dn_fall when v(dn)=$&half fall=1 from=21.75n
meas tran dnb_rise when v(dnb)=$&half rise=1 from=21.75n
let skew_up_on = (upb_fall - up_rise) * 1e12
let skew_up_off = (upb_rise - up_fall) * 1e12
let skew_dn_on = (dnb_fall - dn_rise) * 1e12
let skew_dn_off = (dnb_rise - dn_fall) * 1e12
echo skew_up_on_ps = $&skew_up_on
echo skew_up_off_ps = $&skew_up_off
echo skew_dn_on_ps = $&skew_dn_on
echo skew_dn_off_ps = $&skew_dn_off

* REFERENCE BUFFER
meas tran ref_rise_delay trig v(ref_pad) val=$&half rise=1 td=100n targ v(ref_clk) val=$&half rise=1 td=100n
meas tran ref_fall_delay trig v(ref_pad) val=$&half fall=1 td=100n targ v(ref_clk) val=$&half fall=1 td=100n
meas tran ref_high trig v(ref_clk) val=$&half rise=1 td=100n targ v(ref_clk) val=$&half fall=1 td=100n
let rise_delay = ref_rise_delay * 1e12
let fall_delay = ref_fall_delay * 1e12
let duty = ref_high / 6.666667e-9 * 100
echo ref_buffer_rise_delay_ps = $&rise_delay
echo ref_buffer_fall_delay_ps = $&fall_delay
echo ref_buffer_duty_pct = $&duty

* SUPPLY CURRENTS OVER 36 REFERENCE CYCLES
meas tran ref_supply avg i(vsupply_ref) from=14.43n to=254.43n
meas tran pfd_supply avg i(vsupply_pfd) from=14.43n to=254.43n
meas tran window_supply avg i(vsupply_window) from=14.43n to=254.43n
let ref_ua = -ref_supply * 1e6
let pfd_ua = -pfd_supply * 1e6
let window_ua = -window_supply * 1e6
echo ref_buffer_supply_ua = $&ref_ua
echo pfd_supply_ua = $&pfd_ua
echo window_supply_ua = $&window_ua
.endc
.end
