fe_widths PFD pulse widths against the REF to DIV offset, with real edges and pump loads
.option num_threads=1 method=trap
.param fref=150e6 f0=4.8e9 n=32 lead=1.2e-9 trim=0

vdd vdd 0 {vdd}

* REFERENCE, 50 OHM SOURCE AND PAD
* The source starts at mid-supply, so the coupling capacitor starts near its settled charge.
vref ref_source ref_start pulse(0 {vdd} 1n 200p 200p {0.5/fref-200p} {1/fref})
vref_start ref_start 0 pwl(0 {vdd/2} 0.4n {vdd/2} 0.6n 0)
rref ref_source ref_in 50
cpad ref_in 0 200f
xref ref_in ref vdd 0 ref_buffer
xdiv_ctl ref clk_ctl vdd vdd 0 tspc_div2

* FEEDBACK, THE SETTLE BENCH DIVIDER MODEL BEHIND 2 KOHM
* Ten cycles at zero offset, then -40 to +40 ps in 5 ps steps, two cycles each.
* late is in ps and changes a quarter period before a REF edge.
vlate late 0 pwl(
+ 0 0 6.60000e-08 0 6.61000e-08 -40 7.93333e-08 -40 7.94333e-08 -35
+ 9.26667e-08 -35 9.27667e-08 -30 1.06000e-07 -30 1.06100e-07 -25 1.19333e-07 -25 1.19433e-07 -20
+ 1.32667e-07 -20 1.32767e-07 -15 1.46000e-07 -15 1.46100e-07 -10 1.59333e-07 -10 1.59433e-07 -5
+ 1.72667e-07 -5 1.72767e-07 0 1.86000e-07 0 1.86100e-07 5 1.99333e-07 5 1.99433e-07 10
+ 2.12667e-07 10 2.12767e-07 15 2.26000e-07 15 2.26100e-07 20 2.39333e-07 20 2.39433e-07 25
+ 2.52667e-07 25 2.52767e-07 30 2.66000e-07 30 2.66100e-07 35 2.79333e-07 35 2.79433e-07 40)
bphase phase 0 V = {f0}*(time - {lead} - {trim}) - {f0*1e-12}*v(late)
bdiv fb_source 0 V = {vdd}/2*(1 + tanh(40*sin(2*pi*v(phase)/{n})))
rdiv fb_source fb 2k
xdiv_cnt fb clk_cnt vdd vdd 0 tspc_div2

* PFD, WINDOW AND PUMPS WITH HELD OUTPUTS
ven en 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
xpfd ref fb up dn upb dnb vdd 0 pfd
xwindow up dn clk_ctl out_of_window vdd 0 phase_window
xprop up dn upb dnb vp ib_cpp trim0 trim1 en vdd 0 cp_prop
xint up dn upb dnb vi ib_cpi en vdd 0 cp_int
vvp vp 0 0.9
vvi vi 0 0.9

* BIAS, OTHER OUTPUTS INTO DIODE LOADS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_divbuf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmldiv ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vcm vcm 0 20f

* WIRE ESTIMATES AND CONTROLLER INPUTS
cw_ref ref 0 10f
cw_fb fb 0 10f
cw_up up 0 8f
cw_dn dn 0 8f
cw_upb upb 0 8f
cw_dnb dnb 0 8f
cw_ctl clk_ctl 0 10f
cw_cnt clk_cnt 0 10f
cctl clk_ctl 0 5f
ccnt clk_cnt 0 5f
cwin out_of_window 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIM THE FEEDBACK EDGE TO ZERO OFFSET AT THE PFD PINS
tran 2p 64n 0 20p
let half = v(vdd)[0] / 2
meas tran ref_trim when v(ref)=$&half rise=9
meas tran fb_trim when v(fb)=$&half rise=9
let correction = ref_trim - fb_trim
alterparam trim = $&correction
reset

tran 2p 2.92667e-07 0 20p
wrdata fe_widths.txt v(ref) v(fb) v(up) v(dn) v(upb) v(dnb)
rusage trantime
.endc
.end
