Reference spur: oscillator gains, then PFD and pumps in lock, in each mode
.option num_threads=1
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.param fref=150e6 ref_at=1n div_shift=130p ref_on=0 vi_start=0.9
.param high=1 vco_on=1 vi_osc=0.9 dvp=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 {vdd}

* The netlist holds two benches that never run together: the oscillator with
* its loads, and the PFD and pump path. Each is held still while the other runs.

* OSCILLATOR: own bias, vp at vcm plus dvp, vi from a source
xbias_osc en ib_vco ib_divbuf ib_cmldiv ib_out ob_cpp ob_cpi vcm_osc vdd 0 bias
xload_cpp ob_cpp ob_cpp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload_cpi ob_cpi ob_cpi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
vvp_osc vp_osc vcm_osc {dvp}
vvi_osc vi_osc 0 {vi_osc}
vmode mode 0 {vdd*high}
vext ext 0 {vdd*(1-high)}
vprog prog 0 0
vvco_en en_vco 0 {vdd*vco_on}
xvco a_p a_n b_p b_n vp_osc vi_osc prog prog prog mode en_vco ib_vco vdd 0 vco
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
xdivider a_p a_n fb_osc prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
xdiv_cnt_osc fb_osc clk_cnt_osc rst_n vdd 0 tspc_div2
cpfd_osc fb_osc 0 5f
cw_fb_osc fb_osc 0 10f
cw_ap a_p 0 15f
cw_an a_n 0 15f
cw_cnt_osc clk_cnt_osc 0 15f
cw_ib_vco ib_vco 0 10f
cw_ib_divbuf ib_divbuf 0 10f
cw_ib_cmldiv ib_cmldiv 0 10f
cw_ib_out ib_out 0 10f

* A 20 ps current pulse in the selected mode's pattern gives the coils their
* initial currents (tank B against tank A in the high mode, with it in the low).
ikick_ap 0 a_p pwl(0 0 5n 0 5.01n {3m*vco_on} 5.03n {3m*vco_on} 5.04n 0)
ikick_an a_n 0 pwl(0 0 5n 0 5.01n {3m*vco_on} 5.03n {3m*vco_on} 5.04n 0)
ikick_bp b_p 0 pwl(0 0 5n 0 5.01n {0.5m*vco_on*(2*high-1)} 5.03n {0.5m*vco_on*(2*high-1)} 5.04n 0)
ikick_bn 0 b_n pwl(0 0 5n 0 5.01n {0.5m*vco_on*(2*high-1)} 5.03n {0.5m*vco_on*(2*high-1)} 5.04n 0)

* REFERENCE: 50 ohm source, 200 ps edges, pad at the pin
vref ref_src ref_start pulse(0 {vdd*ref_on} {ref_at} 200p 200p {0.5/fref-200p} {1/fref})
vref_start ref_start 0 pwl(0 {vdd*ref_on/2} 0.4n {vdd*ref_on/2} 0.6n 0)
rref ref_src ref_in 50
cpad ref_in 0 200f
xref ref_in ref vdd 0 ref_buffer
xdiv_ctl ref clk_ctl rst_n vdd 0 tspc_div2

* FEEDBACK: copy of the fb output of cml_div23, its mod_out inverter (3/1.5 um)
* driven by the stacked flop stage (pull-up 1 um, two 0.84 um in series)
vdiv div_src 0 pulse({vdd*ref_on} 0 {ref_at+div_shift} 60p 60p {0.5/fref-60p} {1/fref})
xdp1 div_mid div_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn1 div_mid div_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2 div_qb div_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 div_qb div_mid div_stack 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn3 div_stack div_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp3 fb div_qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn4 fb div_qb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdiv_cnt fb clk_cnt rst_n vdd 0 tspc_div2

* PHASE DETECTOR AND WINDOW
xpfd ref fb up dn upb dnb vdd 0 pfd
xwindow up dn clk_ctl out_of_window vdd 0 phase_window

* PUMPS AND FILTER
* vp and vi are free. vmeas carries the cp_int output current.
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
ven_pump en_pump 0 pwl(0 0 {ref_at+1.5/fref} 0 {ref_at+1.5/fref+100p} {vdd*ref_on})
vpreset preset 0 0
xprop up dn upb dnb vp ib_cpp trim0 trim1 en_pump vdd 0 cp_prop
xint up dn upb dnb vi_pump ib_cpi en_pump vdd 0 cp_int
vmeas vi_pump vi 0
xfilter vp vi vcm preset vdd 0 loop_filter
.ic v(vi)={vi_start}

* BIAS OF THE PUMP PATH, OTHER OUTPUTS INTO DIODE LOADS
xbias en pb_vco pb_divbuf pb_cmldiv pb_out ib_cpp ib_cpi vcm vdd 0 bias
xl1 pb_vco pb_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2 pb_divbuf pb_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3 pb_cmldiv pb_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl4 pb_out pb_out 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CONTROLLER INPUTS AND VARACTOR ESTIMATES
cctl clk_ctl 0 5f
ccnt clk_cnt 0 5f
cwin out_of_window 0 5f
cvar_p vp 0 0.35p
cvar_i vi 0 0.7p

* WIRE ESTIMATES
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
cw_pb_vco pb_vco 0 10f
cw_pb_divbuf pb_divbuf 0 10f
cw_pb_cmldiv pb_cmldiv 0 10f
cw_pb_out pb_out 0 10f
cw_ib_cpp ib_cpp 0 10f
cw_ib_cpi ib_cpi 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "run mode vi_v dvp_v" > spur_osc.txt
echo "mode vi_v start_s stop_s" > spur_lock.txt

foreach mode 1 0
  alterparam high = $mode
  alterparam ref_on = 0
  alterparam vco_on = 1
  let divide = 16 + 16 * $mode
  let span = 1.5 * divide
  set span_value = $&span
  let target = divide * 150e6
  set target_value = $&target

  * OSCILLATOR GAINS
  * Two runs at vi 0.8 and 1.0 V place the lock value, then two at that vi with
  * vp 50 mV either side of vcm. The core is on from its operating point, so
  * the frequency settles within 3 ns of the kick and is read from 10 to 20 ns.
  let step = 4p * (2 - $mode)
  foreach run 1 2 3 4
    let vi_run = 0.6 + 0.2 * $run
    let dvp_run = 0
    if $run > 2
      let vi_run = $vi_lock_value
      let dvp_run = 0.1 * $run - 0.35
    end
    alterparam vi_osc = $&vi_run
    alterparam dvp = $&dvp_run
    reset
    tran $&step 21n 0 $&step
    let vd = v(a_p) - v(a_n)
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=10n
    meas tran t_last when vd=0 rise=$span_value td=10n
    if t_last <= t_first
      echo "spur: no oscillation in run $run of mode $mode"
      quit 1
    end
    let f_run = ($span_value - 1) / (t_last - t_first)
    if $run = 1
      set f_low_value = $&f_run
    end
    if $run = 2
      let vi_lock = 0.8 + 0.2 * ($target_value - $f_low_value) / (f_run - $f_low_value)
      if vi_lock > 1.3
        let vi_lock = 1.3
      end
      if vi_lock < 0.5
        let vi_lock = 0.5
      end
      set vi_lock_value = $&vi_lock
    end
    wrdata spur_osc_$mode$run vd
    echo "$run $mode $&vi_run $&dvp_run" >> spur_osc.txt
    destroy all
  end

  * PFD AND PUMPS IN LOCK
  * DIV is aligned 10 ps after REF at the PFD inputs after three cycles. Two
  * blocks of two cycles and one secant step then find the offset at which
  * cp_int delivers no net charge, as in the pump bench. The ripple is read
  * over four cycles after the secant step has settled for eight cycles.
  alterparam ref_on = 1
  alterparam vco_on = 0
  alterparam vi_start = $vi_lock_value
  alterparam vi_osc = 0.9
  alterparam dvp = 0
  alterparam div_shift = 130p
  reset
  let period = 1/150e6
  let ref_at = 1n
  let supply = @vdd[dc]
  let half = supply / 2
  let div_high = 0.5 * period - 60p
  let tstop = ref_at + 23.5 * period
  let shift = 130p

  let pause_at = ref_at + 3.25 * period
  stop when time = $&pause_at
  tran 2p $&tstop 0 10p
  let ref_edge = 0
  let fb_edge = 1
  meas tran ref_edge when v(ref)=$&half rise=3
  meas tran fb_edge when v(fb)=$&half rise=3
  if abs(fb_edge - ref_edge) > 0.25 * period
    echo "spur: no aligned REF and DIV edge after three cycles"
    quit 1
  end
  let shift = shift + 10p - (fb_edge - ref_edge)

  let q_block = 0
  let q_first = 0
  let shift_first = 0
  let first = 6
  foreach block 1 2 3
    if $block = 2
      let shift_first = shift
      let q_first = q_block
      let shift = shift + 10p
      if q_first > 0
        let shift = shift - 20p
      end
      let first = 9
    end
    if $block = 3
      let shift = shift_first - q_first * (shift - shift_first) / (q_block - q_first)
      if shift > shift_first + 200p
        let shift = shift_first + 200p
      end
      if shift < shift_first - 200p
        let shift = shift_first - 200p
      end
      let first = 19
    end
    let div_at = ref_at + shift
    alter @vdiv[pulse] = [ $&supply 0 $&div_at 60p 60p $&div_high $&period ]
    let window_start = ref_at + (first - 0.75) * period
    let window_stop = ref_at + (first + 2 - 0.75) * period
    if $block = 3
      let window_stop = ref_at + (first + 4 - 0.75) * period
    end
    delete all
    stop when time = $&window_stop
    resume
    let q_block = 1
    meas tran q_block integ i(vmeas) from=$&window_start to=$&window_stop
    if q_block = 1
      echo "spur: charge of block $block in mode $mode not measured"
      quit 1
    end
  end
  echo "$mode $vi_lock_value $&window_start $&window_stop" >> spur_lock.txt
  delete all
  resume
  wrdata spur_lock_$mode v(ref) v(fb) i(vmeas) v(vp) v(vi)
  destroy all
end
.endc
.end
