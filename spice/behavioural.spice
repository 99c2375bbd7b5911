* OSCILLATOR
* phase is the oscillator phase in cycles (1 V per cycle), for a divider to
* read without 4.8 GHz time steps. Only its deviation from f0*time is
* integrated, on a 1 F capacitor, so that node stays small near lock and keeps
* its tolerance. The node has no DC path: set it with .ic v(XNAME.excess)=0.
* out_p and out_n are the tank edges for benches that need them.
.subckt osc_behav vp vi vcm phase out_p out_n vdd vss f0=4.8e9 kvp=150e6 kvi=300e6 vi0=0.9
+ phase0=0 edge=3 cvp=0.35p cvi=0
Bfrequency vss excess I = {kvp}*v(vp,vcm) + {kvi}*(v(vi,vss) - {vi0})
Cintegrate excess vss 1
Bphase phase vss V = {f0}*time + {phase0} + v(excess,vss)
Bout_p out_p vss V = v(vdd,vss)/2*(1 + tanh({edge}*sin(2*pi*v(phase,vss))))
Bout_n out_n vss V = v(vdd,vss)/2*(1 - tanh({edge}*sin(2*pi*v(phase,vss))))
Cvaractor vp vss {cvp}
Cvaractor_vi vi vss {cvi}
.ends osc_behav

* DIVIDER
* Reads the oscillator phase node directly. The output rises each time the
* phase passes a multiple of n cycles, delay later. fosc converts the delay
* into cycles, so it should be the oscillator's nominal frequency.
.subckt div_behav phase div vdd vss n=32 edge=40 delay=0 fosc=4.8e9
Bdiv div vss V = v(vdd,vss)/2*(1 + tanh({edge}*sin(2*pi*(v(phase,vss) - {fosc*delay})/{n})))
.ends div_behav

* PFD
* Tri-state PFD in XSPICE gates. The reset path sets the UP and DN overlap at
* zero phase error. Inputs are scaled to the supply so the threshold is vdd/2.
.subckt pfd_behav ref div up dn upb dnb vdd vss reset_delay=100p edge=30p
Bref_scaled ref_scaled vss V = v(ref,vss)/v(vdd,vss)
Bdiv_scaled div_scaled vss V = v(div,vss)/v(vdd,vss)
Asample [ref_scaled div_scaled] [ref_d div_d] pfd_behav_adc
Ahigh high_d pfd_behav_high
Alow low_d pfd_behav_low
Aup high_d ref_d low_d reset_d up_d upb_d pfd_behav_dff
Adn high_d div_d low_d reset_d dn_d dnb_d pfd_behav_dff
Areset [up_d dn_d] reset_d pfd_behav_and
Adrive [up_d dn_d upb_d dnb_d] [up_q dn_q upb_q dnb_q] pfd_behav_dac
Bup up vss V = v(vdd,vss)*v(up_q)
Bdn dn vss V = v(vdd,vss)*v(dn_q)
Bupb upb vss V = v(vdd,vss)*v(upb_q)
Bdnb dnb vss V = v(vdd,vss)*v(dnb_q)
.model pfd_behav_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_behav_high d_pullup(load=0)
.model pfd_behav_low d_pulldown(load=0)
.model pfd_behav_dff d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model pfd_behav_and d_and(rise_delay={reset_delay-1p} fall_delay=20p)
.model pfd_behav_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
.ends pfd_behav

* PUMPS
* Each pump scales its current by the bias current, which it takes into a
* resistor in place of the NMOS diode, so an open ibias gives a dead pump.
* Output compliance is a soft limit vsat from each rail. cp_prop code
* trim[1:0] = 2 gives ip, each code step moves it by trim_step.
.subckt cp_prop_behav up dn upb dnb vp ibias trim0 trim1 en vdd vss ip=320u trim_step=0.125
+ rbias=28k vsat=0.1
Rbias ibias vss {rbias}
Bscale scale vss V = v(ibias,vss)/(25u*{rbias})
+ * (1 + {trim_step}*(2*v(trim1,vss)/v(vdd,vss) + v(trim0,vss)/v(vdd,vss) - 2))
+ * 0.5*(1 + tanh(20*(v(en,vss)/v(vdd,vss) - 0.5)))
Bsource vdd vp I = {ip}*v(scale,vss)*v(up,vss)/v(vdd,vss)*tanh(max(v(vdd,vp), 0)/{vsat})
Bsink vp vss I = {ip}*v(scale,vss)*v(dn,vss)/v(vdd,vss)*tanh(max(v(vp,vss), 0)/{vsat})
.ends cp_prop_behav

.subckt cp_int_behav up dn upb dnb vi ibias en vdd vss ii=60u rbias=28k vsat=0.1
Rbias ibias vss {rbias}
Bscale scale vss V = v(ibias,vss)/(25u*{rbias}) * 0.5*(1 + tanh(20*(v(en,vss)/v(vdd,vss) - 0.5)))
Bsource vdd vi I = {ii}*v(scale,vss)*v(up,vss)/v(vdd,vss)*tanh(max(v(vdd,vi), 0)/{vsat})
Bsink vi vss I = {ii}*v(scale,vss)*v(dn,vss)/v(vdd,vss)*tanh(max(v(vi,vss), 0)/{vsat})
.ends cp_int_behav

* LOOP FILTER
* Kit devices only: R = 10 kohm, C2 = 1.1 pF, C_I = 20 pF and the preset gate.
.subckt loop_filter_behav vp vi vcm preset vdd vss
XR vp vcm vss sky130_fd_pr__res_high_po_1p41 L=42.22 mult=1 m=1
XC2 vp vss sky130_fd_pr__cap_mim_m3_1 W=23.26 L=23.26 MF=1 m=1
XCI vi vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=20 m=20
XMpreset_n vi preset vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
XMpreset_p vi preset_b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
XMinv_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
XMinv_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
.ends loop_filter_behav
