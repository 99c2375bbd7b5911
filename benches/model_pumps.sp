* Pump currents over the output range, and the loop filter's small-signal values
* With the default gmin every operating point at ff_m40c_1v89 needs source
* stepping. 1e-10 S moves the pump currents by 1e-5 and C2' and C_I by 1e-3.
.option num_threads=1 gmin=1e-10
.include @header@
.include @netlist@
.include @root@/spice/coils.spice
.include @root@/spice/vco.spice
.param pu=0 pd=0 ac_vp=0 ac_vi=0 trim0=0 trim1=1

vdd vdd 0 {vdd}
ven en 0 {vdd}
vzero zero 0 0

* BIAS
* One bias cell feeds the measured pumps and the filter's vcm, a second one the
* oscillator and the pumps on the filter, so neither loads the other's mirrors.
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_divbuf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmldiv ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_filter en fb_vco fb_divbuf fb_cmldiv fb_out fb_cpp fb_cpi fvcm vdd 0 bias
xload_fdivbuf fb_divbuf fb_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_fcmldiv fb_cmldiv fb_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_fout fb_out fb_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMPS WITH HELD OUTPUTS
vtrim0 trim0 0 {vdd*trim0}
vtrim1 trim1 0 {vdd*trim1}
vup up 0 {vdd*pu}
vupb upb 0 {vdd*(1-pu)}
vdn dn 0 {vdd*pd}
vdnb dnb 0 {vdd*(1-pd)}
xprop up dn upb dnb vp_held ib_cpp trim0 trim1 en vdd 0 cp_prop
xint up dn upb dnb vi_held ib_cpi en vdd 0 cp_int
vvp vp_held 0 0.9
vvi vi_held 0 0.9

* FILTER WITH EVERYTHING THAT HANGS ON vp AND vi
* Idle pumps (both switches parked), the oscillator on from its operating point
* at code 4 in the high mode, and the wire estimates.
xfilter fvp fvi fvcm zero vdd 0 loop_filter
xprop_idle zero zero vdd vdd fvp fb_cpp zero vdd en vdd 0 cp_prop
xint_idle zero zero vdd vdd fvi fb_cpi en vdd 0 cp_int
xvco a_p a_n b_p b_n fvp fvi zero zero vdd vdd en fb_vco vdd 0 vco
cw_vp fvp 0 15f
cw_vi fvi 0 15f
cw_vcm fvcm 0 20f
ivp 0 fvp dc 0 ac {ac_vp}
ivi 0 fvi dc 0 ac {ac_vi}
* vi has no DC path with the preset open, so 1 Tohm to vcm gives it an operating point.
rvi_dc fvi fvcm 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* PROPORTIONAL PUMP AT EACH TRIM
@prop_sweeps@

* INTEGRAL PUMP
alterparam pu = 1
alterparam pd = 0
reset
dc vvi 0.5 1.3 0.2
wrdata ii_up.txt i(vvi)
destroy all
alterparam pu = 0
alterparam pd = 1
reset
dc vvi 0.5 1.3 0.2
wrdata ii_dn.txt i(vvi)
destroy all

* FILTER
alterparam pu = 0
alterparam pd = 0
alterparam ac_vp = 1
alterparam ac_vi = 0
reset
ac dec 10 100 1g
wrdata z_vp.txt real(v(fvp)) imag(v(fvp))
destroy all
alterparam ac_vp = 0
alterparam ac_vi = 1
reset
ac dec 10 100 1g
wrdata z_vi.txt real(v(fvi)) imag(v(fvi))
destroy all
.endc
.end
