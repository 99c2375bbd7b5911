Reference spur: PFD and pumps in lock at the controller's trims, in each mode
.option num_threads=1
.param fref=150e6 ref_at=1n div_shift=130p vi_start=0.9 bit0=0 bit1=1

vdd vdd 0 {vdd}
ven en 0 {vdd}

* REFERENCE: 50 ohm source, 200 ps edges, pad at the pin
* The source starts at mid-supply, so the coupling capacitor of ref_buffer starts
* near its settled charge.
vref ref_src ref_start pulse(0 {vdd} {ref_at} 200p 200p {0.5/fref-200p} {1/fref})
vref_start ref_start 0 pwl(0 {vdd/2} 0.4n {vdd/2} 0.6n 0)
rref ref_src ref_in 50
cpad ref_in 0 200f
xref ref_in ref vdd 0 ref_buffer
xdiv_ctl ref clk_ctl vdd vdd 0 tspc_div2

* FEEDBACK: copy of the fb output of cml_div23, its mod_out inverter (3/1.5 um)
* driven by the stacked flop stage (pull-up 1 um, two 0.84 um in series)
vdiv div_src 0 pulse({vdd} 0 {ref_at+div_shift} 60p 60p {0.5/fref-60p} {1/fref})
xdp1 div_mid div_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn1 div_mid div_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2 div_qb div_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 div_qb div_mid div_stack 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn3 div_stack div_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp3 fb div_qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn4 fb div_qb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdiv_cnt fb clk_cnt vdd vdd 0 tspc_div2

* PHASE DETECTOR AND WINDOW
xpfd ref fb up dn upb dnb vdd 0 pfd
xwindow up dn clk_ctl out_of_window vdd 0 phase_window

* PUMPS AND FILTER
* vp and vi are free. vmeas carries the cp_int output current.
vtrim1 trim1 0 {vdd*bit1}
vtrim0 trim0 0 {vdd*bit0}
ven_pump en_pump 0 pwl(0 0 {ref_at+1.5/fref} 0 {ref_at+1.5/fref+100p} {vdd})
vpreset preset 0 0
xprop up dn upb dnb vp ib_cpp trim0 trim1 en_pump vdd 0 cp_prop
xint up dn upb dnb vi_pump ib_cpi en_pump vdd 0 cp_int
vmeas vi_pump vi 0
xfilter vp vi vcm preset vdd 0 loop_filter
.ic v(vi)={vi_start}

* BIAS, OTHER OUTPUTS INTO DIODE LOADS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xl1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2 ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3 ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl4 ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
cw_ib_vco ib_vco 0 10f
cw_ib_divbuf ib_divbuf 0 10f
cw_ib_cmldiv ib_cmldiv 0 10f
cw_ib_out ib_out 0 10f
cw_ib_cpp ib_cpp 0 10f
cw_ib_cpi ib_cpi 0 10f

.include $ROOT/benches/spur_lock_ss.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOCK POINTS
* The fitted model gives each mode's lock vi, and the controller's RTL its trim.
* benches/spur_lock_ss.inc sets them, generated from model/params_ss.txt, and
* the post script fails when they differ from what that file and the RTL give.
if $#lock <> 6
  echo "spur: no lock points in benches/spur_lock_ss.inc"
  quit 1
end
echo "mode trim vi_v start_s stop_s" > spur_lock.txt

foreach mode 1 0
  if $mode = 1
    set vi_lock = $lock[1]
    set trim_one = $lock[2]
    set trim_zero = $lock[3]
  else
    set vi_lock = $lock[4]
    set trim_one = $lock[5]
    set trim_zero = $lock[6]
  end
  alterparam vi_start = $vi_lock
  alterparam bit1 = $trim_one
  alterparam bit0 = $trim_zero
  alterparam div_shift = 130p
  reset
  let trim = 2 * $trim_one + $trim_zero
  let period = 1/150e6
  let ref_at = 1n
  let supply = @vdd[dc]
  let half = supply / 2
  let div_high = 0.5 * period - 60p
  let tstop = ref_at + 35.5 * period
  let shift = 130p

  * ALIGN
  * DIV is aligned 10 ps after REF at the PFD inputs after three cycles.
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

  * ZERO-CHARGE SEARCH
  * Blocks 1 and 2 (two cycles each, at cycles 6 and 9) give the slope of the
  * cp_int charge against the offset, as in the pump bench, and block 3 (four
  * cycles from cycle 19) takes their secant step. The zero-charge offset still
  * moves by about 1 ps after that, as vp and vcm settle from the enable, so block 4
  * steps once more at the same slope. DIV last moves at the end of block 3
  * (cycle 22.25), and the ripple window of block 4 starts eight cycles later
  * (cycle 30.25) and holds four cycles.
  let q_block = 0
  let q_first = 0
  let shift_first = shift
  let slope = 0
  let first = 6
  let cycles = 2
  foreach block 1 2 3 4
    if $block = 2
      let q_first = q_block / cycles
      let shift = shift + 10p
      if q_first > 0
        let shift = shift - 20p
      end
      let first = 9
    end
    if $block = 3
      let slope = (q_block / cycles - q_first) / (shift - shift_first)
      let shift = shift - q_block / cycles / slope
      let first = 19
      let cycles = 4
    end
    if $block = 4
      let shift = shift - q_block / cycles / slope
      let first = 31
    end
    if abs(shift - shift_first) > 200p
      echo "spur: the zero-charge search of mode $mode left the 200 ps around its first block"
      quit 1
    end
    let div_at = ref_at + shift
    alter @vdiv[pulse] = [ $&supply 0 $&div_at 60p 60p $&div_high $&period ]
    let window_start = ref_at + (first - 0.75) * period
    let window_stop = ref_at + (first + cycles - 0.75) * period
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

  * RIPPLE RECORD
  echo "$mode $&trim $vi_lock $&window_start $&window_stop" >> spur_lock.txt
  delete all
  resume
  wrdata spur_lock_$mode v(ref) v(fb) i(vmeas) v(vp) v(vi)
  destroy all
end
rusage totalcputime
.endc
.end
