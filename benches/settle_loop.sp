* Phase step in lock on the transistor front end, pumps and filter with the fitted oscillator and divider
.option num_threads=1 method=trap
.include @header@
.include @netlist@
.include @root@/spice/behavioural.spice
.param n=@n@ f0=@f0@ kvp=@kvp@ kvi=@kvi@ vi0=@vi0@ vp0=@vp0@ cvp=@cvp@ cvi=@cvi@ vi_start=@vi_start@
.param div_delay=@div_delay@ phase0=@phase0@
.param fref=150e6 ref_delay=1n pumps_at=@pumps_at@ pumps_on=@pumps_on@ trim0=@trim0@ trim1=@trim1@
.param small_at=@small_at@ small_s=@small_s@ step_at=@step_at@ step_s=@step_s@

vdd vdd 0 {vdd}

* REFERENCE: 50 ohm source, 200 ps edges, pad and wire at the pin
* The source starts at mid-supply so the buffer's coupling capacitor starts near its settled charge.
vref ref_source ref_start pulse(0 {vdd} {ref_delay} 200p 200p {0.5/fref-200p} {1/fref})
vref_start ref_start 0 pwl(0 {vdd/2} 0.4n {vdd/2} 0.6n 0)
rref ref_source ref_in 50
cpad ref_in 0 200f
xref ref_in ref vdd 0 ref_buffer
xdiv_ctl ref clk_ctl vdd vdd 0 tspc_div2

* CONTROLS: cp_prop at the controller's trim for the mode, preset released
* The pumps are enabled just after the first REF and DIV edges have reset the
* PFD. DIV and vi start at the lock state of the transfer run.
ven en 0 {vdd}
vtrim0 trim0 0 {vdd*trim0}
vtrim1 trim1 0 {vdd*trim1}
vpreset preset 0 0
vpump en_pump 0 pwl(0 0 {pumps_at} 0 {pumps_at+100p} {vdd*pumps_on})

* PHASE DETECTOR, WINDOW, PUMPS AND FILTER
xpfd ref fb up dn upb dnb vdd 0 pfd
xwindow up dn clk_ctl out_of_window vdd 0 phase_window
xprop up dn upb dnb vp ib_cpp trim0 trim1 en_pump vdd 0 cp_prop
xint up dn upb dnb vi ib_cpi en_pump vdd 0 cp_int
xfilter vp vi vcm preset vdd 0 loop_filter
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias

* BIAS OUTPUTS OF THE OSCILLATOR, DIVIDER AND OUTPUT BUFFER, AS DIODE LOADS
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_divbuf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmldiv ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FITTED OSCILLATOR AND DIVIDER
* The transistor oscillator reads vp against its own varactor reference and
* not against vcm, so the model takes vp from the fixed level vp0 at which
* it was fitted.
vvp_rest vp_rest 0 {vp0}
xosc vp vi vp_rest phase out_p out_n vdd 0 osc_behav f0={f0} kvp={kvp} kvi={kvi} vi0={vi0}
+ phase0={phase0} cvp={cvp} cvi={cvi}
* Each phase step moves DIV later (small_s, then step_s), ramped over 100 ps while DIV is low.
bstep phase_div 0 V = v(phase) - {f0*small_s}*min(max((time - {small_at})/100p, 0), 1)
+ - {f0*step_s}*min(max((time - {step_at})/100p, 0), 1)
xdiv phase_div fb_source vdd 0 div_behav n={n} delay={div_delay} fosc={f0}
* output resistance of the divider's last flop
rdiv fb_source fb 2k
xdiv_cnt fb clk_cnt vdd vdd 0 tspc_div2

* WIRE ESTIMATES AND CONTROLLER INPUTS
cw_ref ref 0 10f
cw_fb fb 0 10f
cw_up up 0 8f
cw_dn dn 0 8f
cw_upb upb 0 8f
cw_dnb dnb 0 8f
cw_vp vp 0 15f
cw_vi vi 0 15f
cw_vcm vcm 0 20f
cw_ctl clk_ctl 0 10f
cw_cnt clk_cnt 0 10f
cctl clk_ctl 0 5f
ccnt clk_cnt 0 5f
cwin out_of_window 0 5f

.ic v(vi)={vi_start} v(xosc.excess)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran @step@ @stop@ 0 @tmax@
wrdata @out@ v(ref) v(fb) v(vi) v(vp) v(up) v(dn) v(vcm)
rusage trantime tranpoints
.endc
.end
