* Net pump charge per reference cycle against DIV minus REF at the PFD inputs
.option num_threads=1 method=trap
.include @header@
.include @netlist@
.param trim0=@trim0@ trim1=@trim1@ vp_hold=@vp@ vi_hold=@vi@
.param fref=150e6 ref_delay=1n

vdd vdd 0 {vdd}

* REFERENCE: 50 ohm source, 200 ps edges, pad and ref_buffer
* The source starts at mid-supply, so the buffer's coupling capacitor starts near its settled charge.
vref ref_source ref_start pulse(0 {vdd} {ref_delay} 200p 200p {0.5/fref-200p} {1/fref})
vref_start ref_start 0 pwl(0 {vdd/2} 0.4n {vdd/2} 0.6n 0)
rref ref_source ref_in 50
cpad ref_in 0 200f
xref ref_in ref vdd 0 ref_buffer
xdiv_ctl ref clk_ctl vdd vdd 0 tspc_div2

* CONTROLS: pumps on from the operating point
ven en 0 {vdd}
vtrim0 trim0 0 {vdd*trim0}
vtrim1 trim1 0 {vdd*trim1}

* PHASE DETECTOR, WINDOW AND PUMPS
xpfd ref fb up dn upb dnb vdd 0 pfd
xwindow up dn clk_ctl out_of_window vdd 0 phase_window
xprop up dn upb dnb vp ib_cpp trim0 trim1 en vdd 0 cp_prop
xint up dn upb dnb vi ib_cpi en vdd 0 cp_int
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_divbuf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmldiv ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vcm vcm 0 20f

* HELD OUTPUTS
* The sources read the charge each pump delivers. The filter nodes carry
* picofarads, so they are stiff on the time scale of one pulse.
vvp vp 0 {vp_hold}
vvi vi 0 {vi_hold}

* DIVIDER OUTPUT, stepped through the phase offsets
@div@
xdiv_cnt fb clk_cnt vdd vdd 0 tspc_div2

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

tran @step@ @stop@ 0 @tmax@
wrdata @out@ v(ref) v(fb) i(vvp) i(vvi) v(up) v(dn)
rusage trantime tranpoints
.endc
.end
