* Pump, filter and reference-path noise at the lock point
.option num_threads=1
.option sparse
.include @header@
.include @netlist@
.param pumps=0 fref=@fref@

vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 {vdd*pumps}
vupb upb 0 {vdd*(1-pumps)}
vdn dn 0 {vdd*pumps}
vdnb dnb 0 {vdd*(1-pumps)}
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vac acin 0 dc 0 ac 1
racin acin 0 1k

* BIAS, with the outputs this deck does not use loaded by diodes
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cml ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMPS INTO HELD OUTPUTS
* Each output current is read through a zero-volt source and a noiseless
* current-controlled source, so .noise reports it in A per root Hz.
xprop up dn upb dnb vp_pump ib_cpp trim0 trim1 en vdd 0 cp_prop
xint up dn upb dnb vi_pump ib_cpi en vdd 0 cp_int
vhold_prop vp_hold 0 @vp@
vsense_prop vp_hold vp_pump 0
hprop i_prop 0 vsense_prop 1
vhold_int vi_hold 0 @vi@
vsense_int vi_hold vi_pump 0
hint i_int 0 vsense_int 1

* FILTER RESISTOR AND VCM, READ THE SAME WAY
xfilter vp_filter vi_filter vcm 0 vdd 0 loop_filter
vhold_filter vf_hold 0 @vp@
vsense_filter vf_hold vp_filter 0
hfilter i_filter 0 vsense_filter 1
vhold_filter_int vi_filter 0 @vi@

* REFERENCE: 50 ohm source, 200 ps edges, pad, buffer, wire and PFD input
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p {0.5/fref-200p} {1/fref})
rref ref_src ref_in 50
cpad ref_in 0 200f
xref ref_in ref vdd 0 ref_buffer
cw_ref ref 0 10f
xpfd ref 0 pfd_up pfd_dn pfd_upb pfd_dnb vdd 0 pfd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
noise v(i_filter) vac dec 10 1k 10g
setplot noise1
wrdata loop_filter.txt onoise_spectrum
destroy all
noise v(@ref_node@) vac dec 10 1k 30g
setplot noise1
wrdata loop_ref.txt onoise_spectrum
destroy all
noise v(i_prop) vac dec 10 1k 10g
setplot noise1
wrdata loop_prop_off.txt onoise_spectrum
destroy all
noise v(i_int) vac dec 10 1k 10g
setplot noise1
wrdata loop_int_off.txt onoise_spectrum
destroy all
alterparam pumps=1
reset
noise v(i_prop) vac dec 10 1k 10g
setplot noise1
wrdata loop_prop_on.txt onoise_spectrum
destroy all
noise v(i_int) vac dec 10 1k 10g
setplot noise1
wrdata loop_int_on.txt onoise_spectrum
destroy all
alterparam pumps=0
reset
tran 2p 15n 0 2p
meas tran ref_upper when v(@ref_node@)=@upper@ @ref_edge@=1 td=5n
meas tran ref_lower when v(@ref_node@)=@lower@ @ref_edge@=1 td=5n
let ref_slew = (@upper@ - @lower@) / abs(ref_lower - ref_upper)
print ref_slew
quit
.endc
.end
