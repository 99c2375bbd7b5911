PFD, pumps, filter and phase window: REF-to-DIV offset for zero integral charge
* The default chgtol of 10 fC lets the time step grow past the sub-fC charge that
* the search reads, so it is set to 0.3 fC with a 100 ps step limit.
.option num_threads=1 chgtol=3e-16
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
* DIV source. At the first point it aligns DIV 10 ps after REF at the PFD
* inputs after three cycles, whatever the corner's path delays. Blocks hold two
* measured cycles, because clk_ctl makes alternate cycles differ, and each
* block's offset is measured at the PFD inputs, because the REF path delay
* still falls by several ps over the first ten cycles. The second block steps
* to zero charge at an assumed slope of 1 Ii per ps (4 to 20 ps), the slope of
* a PFD whose pulses reach the rails. The first two blocks are read while vp
* and vcm still settle from the enable (a time constant of about four cycles),
* which shifts their charge by up to 0.9 fC a cycle, or 15 ps at this slope, so
* they give only the slope (held within 0.5 to 6 Ii per ps) for the steps to
* blocks 3 and 4. Block 3 waits eight cycles, and block 4 is placed at least
* 2 ps from it so that the post script always has a settled pair. Block 5
* takes the secant of blocks 3 and 4. Blocks 4 and 5 wait eight cycles, or
* four after a step under 4 ps. The search ends after block 5, or after
* block 4 if that block carries less than 0.1 fC a cycle, lies within 1.5 ps
* of zero at the settled slope, or lies under 4 ps from block 3 on the other
* side of zero.
* Block charge is the running trapezoidal integral of i(vhold) read at the
* window edges, as in the post script. The integ measure of meas differed from
* it by up to 1 fC a window, because trapezoidal integration makes the held
* source's current ring by several uA from one step to the next.
let period = 1/150e6
let supply = @vdd[dc]
let half = supply / 2
let ref_at = 1n
let align = 3
let warm = 6
let gap = 1
let final_gap = 8
let short_gap = 4
let short_step = 4p
let measured = 2
let q_close = 0.2f
let x_close = 1.5p
let partner_step = 2p
let block_slope = 2 * 60u
let step_min = 4p
let step_max = 20p
let slope_low = 2 * 30u
let slope_high = 2 * 360u
let secant_max = 40p
let first_offset = 10p
let step_12 = -14p
let ratio_23 = 0.75
let tmax = 100p
let shift = 130p
let delay_start = 0
let zero_1 = 0
let zero_2 = 0
let tstop = ref_at + (warm + gap + 2 * measured + 3 * (final_gap + measured) + 1) * period
echo "vi_v start_s stop_s" > pump_blocks.txt

foreach point 1 2 3
  let vi_now = 0.1 + 0.4 * $point
  alter vhold dc = $&vi_now
  if $point = 2
    let shift = zero_1 + step_12 + delay_start
  end
  if $point = 3
    let shift = zero_2 + ratio_23 * (zero_2 - zero_1) + delay_start
  end
  let div_high = 0.5 * period - 60p
  let next_edge = 0
  let settle = warm
  let x_block = 0
  let q_block = 0
  let target = 0
  let small_step = 0
  let x_first = 0
  let q_first = 0
  let slope_early = block_slope
  let slope_settled = 0

  if $point = 1
    let div_at = ref_at + shift
    alter @vdiv[pulse] = [ $&supply 0 $&div_at 60p 60p $&div_high $&period ]
    let pause_at = ref_at + (align + 0.25) * period
    stop when time = $&pause_at
    tran 2p $&tstop 0 $&tmax
    let ref_edge = 0
    let fb_edge = 1
    meas tran ref_edge when v(ref)=$&half rise=$&align
    meas tran fb_edge when v(fb)=$&half rise=$&align
    if abs(fb_edge - ref_edge) > 0.25 * period
      echo "pump: no aligned REF and DIV edge after $&align cycles"
      quit 1
    end
    let shift = shift + first_offset - (fb_edge - ref_edge)
  end

  foreach block 1 2 3 4 5
    if $block > 1
      let shift = target + shift - x_block
    end
    if $block > 2
      let settle = final_gap
    end
    let short_wait = ($block gt 3) * small_step
    if short_wait
      let settle = short_gap
    end
    let div_at = ref_at + shift
    alter @vdiv[pulse] = [ $&supply 0 $&div_at 60p 60p $&div_high $&period ]

    let first = next_edge + settle
    let window_start = ref_at + (first - 0.75) * period
    let window_stop = ref_at + (first + measured - 0.75) * period
    delete all
    stop when time = $&window_stop
    let fresh = ($block eq 1) * ($point gt 1)
    if fresh
      tran 2p $&tstop 0 $&tmax
    else
      resume
    end

    * charge and offset of the block
    let x_previous = x_block
    let q_previous = q_block
    let q_start = 1
    let q_stop = 1
    let ref_1 = 0
    let ref_2 = 0
    let fb_1 = 1
    let fb_2 = 1
    let charge = integ(i(vhold))
    meas tran q_start find charge at=$&window_start
    meas tran q_stop find charge at=$&window_stop
    unlet charge
    let q_block = q_stop - q_start
    meas tran ref_1 when v(ref)=$&half rise=1 td=$&window_start
    meas tran ref_2 when v(ref)=$&half rise=2 td=$&window_start
    meas tran fb_1 when v(fb)=$&half rise=1 td=$&window_start
    meas tran fb_2 when v(fb)=$&half rise=2 td=$&window_start
    let x_block = (fb_1 - ref_1 + fb_2 - ref_2) / 2
    let measured_all = (q_start ne 1) * (q_stop ne 1) * (ref_2 gt ref_1) * (ref_1 gt 0) * (fb_2 gt fb_1) * (abs(x_block) lt 0.25 * period)
    if measured_all = 0
      echo "pump: charge or offset of block $block at vi point $point not measured"
      quit 1
    end
    echo "$&vi_now $&window_start $&window_stop" >> pump_blocks.txt
    let next_edge = first + measured
    let settle = gap
    if $block = 1
      let delay_start = shift - x_block
      let x_first = x_block
      let q_first = q_block
    end

    * next offset
    if $block = 1
      let step = -q_block / block_slope
      if abs(step) < step_min
        let step = step_min
        if q_block > 0
          let step = -step_min
        end
      end
      if step > step_max
        let step = step_max
      end
      if step < -step_max
        let step = -step_max
      end
      let target = x_block + step
    end
    if $block = 2
      let slope_early = (q_block - q_first) / (x_block - x_first)
      if slope_early < slope_low
        let slope_early = slope_low
      end
      if slope_early > slope_high
        let slope_early = slope_high
      end
    end
    let step = -q_block / slope_early
    if step > step_max
      let step = step_max
    end
    if step < -step_max
      let step = -step_max
    end
    if $block > 1
      let target = x_block + step
    end
    if $block > 3
      let slope_settled = (q_block - q_previous) / (x_block - x_previous)
      if slope_settled > 0
        let target = x_block - q_block / slope_settled
      end
      if target > x_block + secant_max
        let target = x_block + secant_max
      end
      if target < x_block - secant_max
        let target = x_block - secant_max
      end
    end
    if $block = 3
      if abs(target - x_block) < partner_step
        let target = x_block + partner_step
        if q_block > 0
          let target = x_block - partner_step
        end
      end
    end
    let small_step = abs(target - x_block) lt short_step
    let near_zero = (slope_settled gt 0) * (abs(q_block) lt x_close * slope_settled)
    let bracketed = ((q_block * q_previous) lt 0) * (abs(x_block - x_previous) lt short_step)
    let converged = ($block gt 3) * ((abs(q_block) lt q_close) + near_zero + bracketed)
    if converged
      break
    end
  end

  * zero of this point, the guess for the next
  if $point = 1
    let zero_1 = target
  end
  if $point = 2
    let zero_2 = target
  end

  let tail = window_stop + 0.25 * period
  delete all
  stop when time = $&tail
  resume
  wrdata pump_run$point v(ref) v(fb) i(vhold) v(vi)
  destroy all
  reset
end
rusage totalcputime
.endc
.end
