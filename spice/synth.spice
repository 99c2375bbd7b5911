* Synthesizer: every analog block of the loop, with wire estimates

.subckt synth ref_in lo_p lo_n clk_ctl clk_cnt out_of_window
+ band0 band1 band2 mode p0 p1 p2 p3 p4 ext trim0 trim1
+ en en_vco en_pump preset rst_n vdd vss

* REFERENCE PATH
xref ref_in ref vdd vss ref_buffer
xdiv_ctl ref clk_ctl rst_n vdd vss tspc_div2

* PHASE DETECTOR AND WINDOW
xpfd ref fb up dn upb dnb vdd vss pfd
xwindow up dn clk_ctl out_of_window vdd vss phase_window

* PUMPS AND FILTER
xprop up dn upb dnb vp ib_cpp trim0 trim1 en_pump vdd vss cp_prop
xint up dn upb dnb vi ib_cpi en_pump vdd vss cp_int
xfilter vp vi vcm preset vdd vss loop_filter

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd vss bias

* OSCILLATOR AND OUTPUT
xvco a_p a_n b_p b_n vp vi band0 band1 band2 mode en_vco ib_vco vdd vss vco
xout a_p a_n lo_p lo_n ib_out vdd vss cml_out

* FEEDBACK
xdivider a_p a_n fb p0 p1 p2 p3 p4 ext ib_divbuf ib_cmldiv vdd vss divider
xdiv_cnt fb clk_cnt rst_n vdd vss tspc_div2

* WIRE ESTIMATES
cw_ref ref vss 10f
cw_fb fb vss 10f
cw_up up vss 8f
cw_dn dn vss 8f
cw_upb upb vss 8f
cw_dnb dnb vss 8f
cw_vp vp vss 15f
cw_vi vi vss 15f
cw_vcm vcm vss 20f
cw_ap a_p vss 15f
cw_an a_n vss 15f
cw_ctl clk_ctl vss 10f
cw_cnt clk_cnt vss 10f
cw_ib_vco ib_vco vss 10f
cw_ib_divbuf ib_divbuf vss 10f
cw_ib_cmldiv ib_cmldiv vss 10f
cw_ib_out ib_out vss 10f
cw_ib_cpp ib_cpp vss 10f
cw_ib_cpi ib_cpi vss 10f
.ends synth
