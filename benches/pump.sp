PFD, pumps, filter and phase window: REF-to-DIV offset for zero integral charge
.option num_threads=1
.param fref=150e6 ref_at=1n vi_hold=0.5 div_shift=130p

vdd vdd 0 {vdd}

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
* vi is held by vhold, whose current is the net charge into the integral node.
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
* The pumps are enabled between reference edges once the PFD has seen both
* inputs, as in CLOSE. Enabled from the operating point, the PFD held UP on
* for the first cycle, which drove vp to 1.7 V and, through R, vcm to 1.14 V.
ven_pump en_pump 0 pwl(0 0 {ref_at+1.5/fref} 0 {ref_at+1.5/fref+100p} {vdd})
vpreset preset 0 0
xprop up dn upb dnb vp ib_cpp trim0 trim1 en_pump vdd 0 cp_prop
xint up dn upb dnb vi ib_cpi en_pump vdd 0 cp_int
xfilter vp vi vcm preset vdd 0 loop_filter
vhold vi 0 {vi_hold}

* BIAS, OTHER OUTPUTS INTO DIODE LOADS
ven en 0 {vdd}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OFFSET SEARCH
* One transient for each vi point, each from its own operating point, because
* cp_int slews its replica loop for about 50 ns after a vi step. The run pauses
* a quarter cycle after a reference edge, where no edge is near, to move the
* DIV source. At the first point it aligns DIV 15 ps after REF at the PFD
* inputs after three cycles, whatever the corner's path delays. Then come
* blocks of two measured cycles, because clk_ctl makes alternate cycles
* differ: the guess, 10 ps towards zero charge, and up to three secant or
* false-position steps, until a block carries less than 0.1 fC a cycle. Each
* of those waits eight cycles, because the proportional pump's net charge moves
* vp and vcm with a time constant near 50 ns, and through the switch lines
* that both pumps share that shifts the integral charge.
let period = 1/150e6
let supply = @vdd[dc]
let half = supply / 2
let ref_at = 1n
let align = 3
let warm = 6
let gap = 1
let final_gap = 8
let measured = 2
let blocks = 5
let q_close = 0.2f
let shift = 130p
let tstop = ref_at + (warm + gap + 2 * measured + 3 * (final_gap + measured) + 1) * period
echo "vi_v start_s stop_s" > pump_blocks.txt

foreach point 1 2 3
  let vi_now = 0.1 + 0.4 * $point
  alter vhold dc = $&vi_now
  let div_at = ref_at + shift
  let div_high = 0.5 * period - 60p
  alter @vdiv[pulse] = [ $&supply 0 $&div_at 60p 60p $&div_high $&period ]
  let next_edge = 0
  let settle = warm
  let have_low = 0
  let have_high = 0
  let shift_low = 0
  let shift_high = 0
  let q_low = 0
  let q_high = 0
  let shift_last = 0
  let q_last = 0
  let q_block = 0

  if $point = 1
    let pause_at = ref_at + (align + 0.25) * period
    stop when time = $&pause_at
    tran 2p $&tstop 0 10p
    let ref_edge = 0
    let fb_edge = 1
    meas tran ref_edge when v(ref)=$&half rise=$&align
    meas tran fb_edge when v(fb)=$&half rise=$&align
    if abs(fb_edge - ref_edge) > 0.25 * period
      echo "pump: no aligned REF and DIV edge after $&align cycles"
      quit 1
    end
    let shift = shift + 15p - (fb_edge - ref_edge)
  end

  foreach block 1 2 3 4 5
    let shift_old = shift
    let q_old = q_block
    if $block = 2
      let shift = shift_old + 10p
      if q_old > 0
        let shift = shift_old - 10p
      end
    end
    if $block > 2
      let settle = final_gap
      if have_low * have_high
        let shift = shift_low - q_low * (shift_high - shift_low) / (q_high - q_low)
      else
        let shift = shift_last - q_last * (shift_old - shift_last) / (q_old - q_last)
        if shift > shift_old + 40p
          let shift = shift_old + 40p
        end
        if shift < shift_old - 40p
          let shift = shift_old - 40p
        end
      end
    end
    let shift_last = shift_old
    let q_last = q_old
    let div_at = ref_at + shift
    alter @vdiv[pulse] = [ $&supply 0 $&div_at 60p 60p $&div_high $&period ]

    let first = next_edge + settle
    let window_start = ref_at + (first - 0.75) * period
    let window_stop = ref_at + (first + measured - 0.75) * period
    delete all
    stop when time = $&window_stop
    let fresh = ($block eq 1) * ($point gt 1)
    if fresh
      tran 2p $&tstop 0 10p
    else
      resume
    end

    let q_block = 1
    meas tran q_block integ i(vhold) from=$&window_start to=$&window_stop
    if q_block = 1
      echo "pump: charge of block $block at vi point $point not measured"
      quit 1
    end
    echo "$&vi_now $&window_start $&window_stop" >> pump_blocks.txt
    let next_edge = first + measured
    let settle = gap

    let better_low = (q_block lt 0) * ((have_low eq 0) + (q_block gt q_low))
    let better_high = (q_block ge 0) * ((have_high eq 0) + (q_block lt q_high))
    if better_low
      let shift_low = shift
      let q_low = q_block
      let have_low = 1
    end
    if better_high
      let shift_high = shift
      let q_high = q_block
      let have_high = 1
    end
    let converged = ($block gt 2) * (abs(q_block) lt q_close)
    if converged
      break
    end
  end

  let tail = window_stop + 0.25 * period
  delete all
  stop when time = $&tail
  resume
  wrdata pump_run$point v(ref) v(fb) i(vhold) v(vi)
  destroy all
  reset
end
.endc
.end
