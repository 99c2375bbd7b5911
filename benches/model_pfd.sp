* PFD reset overlap and lock window edges from a 50 ohm reference, loaded by both pumps
.option num_threads=1 method=trap
.include @header@
.include @netlist@
.param period=6.666667e-9 offset=0 trim=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vzero zero 0 0

* REFERENCE: 50 ohm source, 200 ps edges, pad and wire, ref_buffer
* The source starts at mid-supply, so the buffer's coupling capacitor starts near its settled charge.
vref_source ref_source ref_start pulse(0 {vdd} 1n 200p 200p {period/2-200p} {period})
vref_start ref_start 0 pwl(0 {vdd/2} 0.4n {vdd/2} 0.6n 0)
rref_source ref_source ref_pad 50
cref_pad ref_pad 0 200f
xref ref_pad ref vdd 0 ref_buffer
cw_ref ref 0 10f

* FEEDBACK: 100 ps edges through 500 ohm, as from the divider's last flop
vdiv_source div_source 0 pulse(0 {vdd} {1.25n+trim+offset} 100p 100p {period/2-100p} {period})
rdiv_source div_source fb 500
cw_fb fb 0 10f

* PFD AND ITS LOADS: both pumps into held outputs, and the wire estimates
xpfd ref fb up dn upb dnb vdd 0 pfd
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xprop up dn upb dnb vp ib_cpp zero vdd en vdd 0 cp_prop
xint up dn upb dnb vi ib_cpi en vdd 0 cp_int
vvp vp 0 0.9
vvi vi 0 0.9
cw_up up 0 8f
cw_dn dn 0 8f
cw_upb upb 0 8f
cw_dnb dnb 0 8f

* LOCK WINDOW, clocked by the reference over 2 as clk_ctl is
xdiv_ctl ref clk_ctl vdd vdd 0 tspc_div2
xwindow up dn clk_ctl out_of_window vdd 0 phase_window
cw_ctl clk_ctl 0 10f
cw_window out_of_window 0 5f
cctl_input out_of_window 0 5f
.save v(ref) v(fb) v(up) v(dn) v(out_of_window) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DIV TRIMMED TO THE REFERENCE AT THE PFD PINS
tran 5p 22.5n 0 5p
let half = v(vdd)[0] / 2
meas tran ref_pin when v(ref)=$&half rise=2
meas tran div_pin when v(fb)=$&half rise=2
let trim = ref_pin - div_pin
alterparam trim = $&trim
destroy all

* ZERO OFFSET
reset
tran 5p 22.5n 0 5p
wrdata pfd_zero.txt v(ref) v(fb) v(up) v(dn) v(out_of_window)
destroy all

* WINDOW EDGES BY BISECTION OF A STANDING OFFSET
* Every cycle carries the offset, so the window is read from 16 ns, after the
* latch has been cleared once by clk_ctl.
foreach sign 1 -1
  set low = 30e-12
  set high = 270e-12
  foreach trial @trials@
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let offset = $sign * $middle
    alterparam offset = $&offset
    reset
    tran 5p 22.5n 0 5p
    wrdata pfd_{$sign}_{$trial}.txt v(ref) v(fb) v(up) v(dn) v(out_of_window)
    meas tran raised max v(out_of_window) from=16n to=22.5n
    let half = v(vdd)[0] / 2
    if raised > half
      set high = "$middle"
    else
      set low = "$middle"
    end
    destroy all
  end
end
.endc
.end
