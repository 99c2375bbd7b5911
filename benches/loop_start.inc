.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/synth.spice
.param high=1 fref=150e6 kick_at=1n

* PRESET CODE AND VI BY CORNER
* The three signoff corners are told apart by their coil Q (10 at ss, 12 at ff),
* which travels with the passive corner. The values are the lock points of the
* model bench, except the low mode at tt and ff, which the resized secondary
* moved up by two and three codes (2.48 GHz on code 0 at tt and 2.50 GHz on
* code 3 at ff, vi 0.88 and 0.93 V). The operating point is solved there,
* where it is known to converge. A calibration then moves to code 4 with vi at
* vcm at 0.1 ns and runs the controller's band search, and a run that reuses a
* calibration moves to its code and vi at 0.1 ns.
.param slow={coil_q < 10.5} fast={coil_q > 11.5}
.param code={high ? (slow ? 1 : (fast ? 4 : 2)) : (slow ? 0 : (fast ? 6 : 2))}
.param vi_start={high ? (slow ? 1.06 : (fast ? 0.86 : 0.94)) : (slow ? 0.91 : (fast ? 0.88 : 0.84))}
.param bit2={floor(code / 4)} bit1={floor(code / 2) - 2 * floor(code / 4)} bit0={code - 2 * floor(code / 2)}

vdd vdd 0 {vdd}

* REFERENCE: 50 ohm source, 200 ps edges, pad and wire at the pin
vref ref_src 0 pulse(0 {vdd} 0 200p 200p {0.5/fref-200p} {1/fref})
rref ref_src ref_in 50
cpad ref_in 0 200f

* CONTROL LEVELS: high or low mode, N = 32 with ext low, N = 16 with ext high
* cp_prop runs at the controller's trim of the mode: 2'b01 high, 2'b10 low.
* The code, the pump enable and the vi start gate are 4-point PWL sources, so
* that the run can move them with alter while it is stopped.
vband0 band0 0 pwl(0 {vdd*bit0} 1n {vdd*bit0} 2n {vdd*bit0} 1 {vdd*bit0})
vband1 band1 0 pwl(0 {vdd*bit1} 1n {vdd*bit1} 2n {vdd*bit1} 1 {vdd*bit1})
vband2 band2 0 pwl(0 {vdd*bit2} 1n {vdd*bit2} 2n {vdd*bit2} 1 {vdd*bit2})
vpump en_pump 0 pwl(0 0 1n 0 2n 0 1 0)
vpreset preset 0 0
vmode mode 0 {vdd*high}
vext ext 0 {vdd*(1-high)}
vprog prog 0 0
vtrim0 trim0 0 {vdd*high}
vtrim1 trim1 0 {vdd*(1-high)}
vrst rst_n 0 {vdd}

* ENABLES: bias and oscillator on from the operating point, as at the end of START
ven en 0 {vdd}
ven_vco en_vco 0 {vdd}

xsynth ref_in lo_p lo_n clk_ctl clk_cnt out_of_window
+ band0 band1 band2 mode prog prog prog prog prog ext trim0 trim1
+ en en_vco en_pump preset rst_n vdd 0 synth

* MIXER LOAD AND CONTROLLER INPUTS
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
cctl clk_ctl 0 5f
ccnt clk_cnt 0 5f
cwin out_of_window 0 5f

* VI START GATE
* A transmission gate from a bench level to vi, like the filter's preset gate
* with a PMOS three times wider, because the NMOS barely conducts above 0.9 V.
* It is on at the operating point, so vi starts at the level with no .ic, and it
* sets vi for every calibration reading. It opens over 3 ns before the run's
* start reading, which sends most of its channel charge back to the level.
vstart_level start_level 0 pwl(0 {vi_start} 1n {vi_start} 2n {vi_start} 1 {vi_start})
vstart_on start_on 0 pwl(0 {vdd} 1n {vdd} 2n {vdd} 1 {vdd})
vstart_off start_off 0 pwl(0 0 1n 0 2n 0 1 0)
xstart_n xsynth.vi start_on start_level 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstart_p start_level start_off xsynth.vi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* TANK KICK
* The core rests balanced at its operating point, so a 20 ps current pulse at
* 1 ns gives the coils their first current, in the selected mode's pattern
* (tank B against tank A in the high mode, with it in the low mode).
ikick_ap 0 xsynth.a_p pwl(0 0 {kick_at} 0 {kick_at+10p} 3m {kick_at+30p} 3m {kick_at+40p} 0)
ikick_an xsynth.a_n 0 pwl(0 0 {kick_at} 0 {kick_at+10p} 3m {kick_at+30p} 3m {kick_at+40p} 0)
ikick_bp xsynth.b_p 0 pwl(0 0 {kick_at} 0 {kick_at+10p} {0.5m*(2*high-1)} {kick_at+30p} {0.5m*(2*high-1)} {kick_at+40p} 0)
ikick_bn 0 xsynth.b_n pwl(0 0 {kick_at} 0 {kick_at+10p} {0.5m*(2*high-1)} {kick_at+30p} {0.5m*(2*high-1)} {kick_at+40p} 0)

* SAVED NODES
.save v(xsynth.a_p) v(xsynth.a_n) v(xsynth.vi) v(xsynth.vp) v(xsynth.ref) v(xsynth.fb)
.save v(lo_p) v(lo_n) v(vdd) i(vdd) v(band0) v(band1) v(band2) v(start_level)
.save v(xsynth.xvco.xcore.bias_f) v(xsynth.ib_vco) v(xsynth.vcm) v(trim0) v(trim1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUN KINDS
* 0: calibration alone; 1: calibration, then the start and CLOSE in the same
* transient; 2: the start and CLOSE from the operating point with the code and vi
* of the last calibration. Each run is one transient that stops for every
* reading; each source that it moves with alter changes 0.1 ns after the stop,
* so the part already computed keeps its values.

* Settling before the first reading and after a vi step, low mode then high
* mode. The low mode keeps the longer times: with 15 and 12 ns its transient
* crawled after the second reading's stop at 69 ns at every corner.
set first_settles = ( 30e-9 15e-9 )
set start_settle = 12e-9
set window = 20.5e-9
set vi_settles = ( 16e-9 12e-9 )
set code_settle = 12e-9
set vi_tolerance = 5e-3
set f_tolerance = 5e-4
set cal_code = -1
set cal_vi = 0
set cal_mode = -1
set vi_shifts = ( 3e-3 -3e-3 6e-3 )
echo "name mode stage end_s code vi_set_v vi_v f_fb_hz f_tank_hz" > loop_readings.txt
echo "name mode code trim vi_lock_v vi_set_v vi_measured_v f_start_hz f_start_tank_hz ref_buffer_s div_next_s ref_start_s close_s" > loop_runs.txt
set run = 0
repeat $#run_names
  let next = $run + 1
  set run = $&next
  set name_value = $run_names[$run]
  set mode_value = $run_modes[$run]
  set kind_value = $run_kinds[$run]
  set pumps_value = $run_pumps[$run]
  set offset_value = $run_vi_offset[$run]
  set late_value = $run_div_late[$run]
  set after_value = $run_after_close[$run]
  let divide = 16 + 16 * $mode_value
  let step = 128e-12 / divide
  set step_value = $&step
  let tank_crossings = 2 * divide + 1
  set tank_crossings_value = $&tank_crossings
  let mode_index = $mode_value + 1
  set slot = $&mode_index
  set first_settle = $first_settles[$slot]
  set vi_settle = $vi_settles[$slot]

  if $kind_value eq 2
    if $cal_mode ne $mode_value
      echo "Error: run $name_value has no calibration of mode $mode_value before it"
      quit 1
    end
  end

  * OPERATING POINT: table code and vi, checked at 50 ps
  * A solve that fails falls back to a state with the core's tail bias far below
  * ibias and the tank near vdd, where the kick does not start it. Which vi fails
  * changes by the millivolt, so the run retries with the gate level moved by
  * 3 and 6 mV; the gate brings vi back to its value before the kick.
  alterparam high = $mode_value
  set attempt = 0
  set started = 0
  repeat 4
  if $started eq 0
    reset
    if $attempt > 0
      let shifted = $table_vi + $vi_shifts[$attempt]
      alter @vstart_level[pwl] = [ 0 $&shifted 1n $&shifted 2n $&shifted 1 $&shifted ]
    end
    delete all
    stop when time = 50p
    tran $step_value 2u 0 $step_value
    let level = v(vdd)[0]
    let vi_zero = v(xsynth.vi)[0]
    let vi_level = v(start_level)[0]
    if $attempt eq 0
      set table_vi = "$&vi_level"
    end
    let tank_zero = v(xsynth.a_p)[0]
    let bias_miss = abs(v(xsynth.xvco.xcore.bias_f)[0] - v(xsynth.ib_vco)[0])
    if abs(vi_zero - vi_level) > $vi_tolerance
      echo "Error: run $name_value starts with vi at $&vi_zero V, set to $&vi_level V at the operating point"
      quit 1
    end
    set started = 1
    if tank_zero > 0.8 * level
      set started = 0
    end
    if bias_miss > 0.02
      set started = 0
    end
    if $started eq 0
      echo "run $name_value: operating point with the core's tail bias $&bias_miss V off ibias and the tank at $&tank_zero V"
      let next_attempt = $attempt + 1
      set attempt = "$&next_attempt"
    end
  end
  end
  if $started eq 0
    echo "Error: run $name_value: no operating point with the core biased in four tries"
    quit 1
  end

  let half = level / 2
  let vcm_level = v(xsynth.vcm)[0]
  let trim = 2 * floor(v(trim1)[0] / level + 0.5) + floor(v(trim0)[0] / level + 0.5)
  let stage = -3
  let first_stop = 1n + $first_settle + $window
  if $kind_value eq 2
    let stage = -2
  end
  let code = floor(v(band0)[0] / level + 0.5) + 2 * floor(v(band1)[0] / level + 0.5) + 4 * floor(v(band2)[0] / level + 0.5)
  let target = divide * 150e6
  let kvi_guess = 130e6 + 220e6 * $mode_value
  let period = 1 / 150e6
  let pumps = $pumps_value
  let offset = $offset_value
  let late = $late_value
  let after = $after_value
  let search_step = 0
  let best_code = -1
  let best_distance = 0
  let best_vi = 0
  let best_f = 0
  let vi_readings = 0
  let vi_last = 0
  let f_last = 0
  let vi_lock = 0
  let vi_next = $table_vi

  while stage < 4
    let vd = v(xsynth.a_p) - v(xsynth.a_n)
    let now = time[length(time) - 1]
    let start = now - $window
    let settle = $vi_settle + $window

    * READING: carrier over two fb periods and over 2N tank cycles, vi over the window
    * Two fb periods, because the divider's delay alternates by a few ps from one
    * fb edge to the next.
    if stage >= 0
      let fb_t1 = -1
      let fb_t2 = -1
      let tank_t1 = -1
      let tank_t2 = -1
      meas tran fb_t1 when v(xsynth.fb)=$&half rise=1 td=$&start
      meas tran fb_t2 when v(xsynth.fb)=$&half rise=3 td=$&start
      if fb_t2 <= fb_t1
        echo "Error: run $name_value gives fewer than three fb edges from $&start s to $&now s (mode $mode_value, code $&code)"
        quit 1
      end
      meas tran tank_t1 when vd=0 rise=1 td=$&start
      meas tran tank_t2 when vd=0 rise=$tank_crossings_value td=$&start
      if tank_t2 <= tank_t1
        echo "Error: run $name_value gives no tank cycles from $&start s to $&now s"
        quit 1
      end
      let f_fb = 2 * divide / (fb_t2 - fb_t1)
      let f_tank = 2 * divide / (tank_t2 - tank_t1)
      if abs(f_fb / f_tank - 1) > 0.01
        echo "Error: run $name_value: fb gives $&f_fb Hz times N but the tank runs at $&f_tank Hz, so the divider miscounts"
        quit 1
      end
      meas tran vi_mean avg v(xsynth.vi) from=$&start to=$&now
      meas tran vi_top max v(xsynth.vi) from=$&start to=$&now
      meas tran vi_bottom min v(xsynth.vi) from=$&start to=$&now
      let vi_miss = abs(vi_top - vi_next)
      if abs(vi_bottom - vi_next) > vi_miss
        let vi_miss = abs(vi_bottom - vi_next)
      end
      if vi_miss > $vi_tolerance
        echo "Error: run $name_value: vi reads $&vi_bottom to $&vi_top V from $&start s to $&now s, set to $&vi_next V"
        quit 1
      end
      echo "$name_value $mode_value $&stage $&now $&code $&vi_next $&vi_mean $&f_fb $&f_tank" >> loop_readings.txt
    end

    if stage eq -2
      * CALIBRATED CODE AND VI, moved from the table's before the kick
      let code = $cal_code
      let vi_lock = $cal_vi
      let vi_next = vi_lock + offset
      let stage = -1
      let settle = 1n + $start_settle - now
    else
      if stage eq -1
        * GATE OPENS after the first settling of a start from a calibration
        let t_open = now + 0.1n
        let t_open_low = now + 3.1n
        alter @vstart_on[pwl] = [ 0 $&level $&t_open $&level $&t_open_low 0 1 0 ]
        alter @vstart_off[pwl] = [ 0 0 $&t_open 0 $&t_open_low $&level 1 $&level ]
        let stage = 2
        let ready = t_open_low + 2n + $window
        let settle = ceil((ready - period / 2 - 0.3n) / period) * period + period / 2 + 0.3n - now
      else
        if stage eq 0
          * BAND SEARCH: the controller's rule on 128-cycle counts at vi = vcm
          * Code 4, then 2 or 6, then one step, then the nearer of the third
          * step's code and its neighbour by count, a tie keeping the third.
          let count = floor(128 * f_fb / target + 0.5)
          let fast = count gt 128
          let distance = abs(count - 128)
          let code_from = code
          let search_done = 0
          if search_step eq 0
            let code = 2 + 4 * fast
          end
          if search_step eq 1
            let code = code - 1 + 2 * fast
          end
          if search_step eq 2
            let best_code = code
            let best_distance = distance
            let best_vi = vi_mean
            let best_f = f_fb
            if fast > 0.5
              if code < 7
                let code = code + 1
              end
            else
              let code = code - 1
            end
          end
          if search_step eq 3
            let search_done = 1
            if distance >= best_distance
              let code = best_code
            end
          end
          let search_step = search_step + 1
          if search_done > 0.5
            let stage = 1
            let vi_last = vi_mean
            let f_last = f_fb
            if code ne code_from
              let vi_last = best_vi
              let f_last = best_f
            end
            * the first vi reading at least 30 mV from vcm, inside 0.5 to 1.3 V
            let estimate = vi_last + (target - f_last) / kvi_guess
            let vi_next = estimate
            if abs(estimate - vi_last) < 0.03
              let vi_next = vi_last + 0.03
              if estimate < vi_last
                let vi_next = vi_last - 0.03
              end
            end
            if vi_next < 0.5
              let vi_next = 0.5
            end
            if vi_next > 1.3
              let vi_next = 1.3
            end
          else
            let settle = $code_settle + $window
          end
        else
          if stage eq 1
            * VI: secant on the last two readings, until the carrier is within tolerance
            let vi_readings = vi_readings + 1
            let slope = (f_fb - f_last) / (vi_mean - vi_last)
            if slope <= 0
              echo "Error: run $name_value: vi does not tune the carrier ($&vi_last V gives $&f_last Hz, $&vi_mean V gives $&f_fb Hz)"
              quit 1
            end
            let vi_lock = vi_mean + (target - f_fb) / slope
            let vi_last = vi_mean
            let f_last = f_fb
            let vi_next = vi_lock
            if abs(f_fb / target - 1) < $f_tolerance
              let stage = 3
            end
            if vi_readings >= 3
              let stage = 3
            end
            if stage eq 3
              if vi_lock < 0.5
                echo "Error: run $name_value: the lock value of vi, $&vi_lock V, is below the 0.5 to 1.3 V range on code $&code"
                quit 1
              end
              if vi_lock > 1.3
                echo "Error: run $name_value: the lock value of vi, $&vi_lock V, is above the 0.5 to 1.3 V range on code $&code"
                quit 1
              end
              set cal_code = "$&code"
              set cal_vi = "$&vi_lock"
              set cal_mode = $mode_value
              if $kind_value eq 0
                let stage = 9
              else
                * START VALUE: held 16 ns, then the gate opens over 3 ns
                let vi_next = vi_lock + offset
                let t_open = now + 16n
                let t_open_low = now + 19n
                alter @vstart_on[pwl] = [ 0 $&level $&t_open $&level $&t_open_low 0 1 0 ]
                alter @vstart_off[pwl] = [ 0 0 $&t_open 0 $&t_open_low $&level 1 $&level ]
                let stage = 2
                * stop while REF is low, so that moving it makes no step
                let ready = t_open_low + 2n + $window
                let settle = ceil((ready - period / 2 - 0.3n) / period) * period + period / 2 + 0.3n - now
              end
            end
          else
            if stage eq 2
              if vi_lock eq 0
                let vi_lock = $cal_vi
              end
              * PLACE REF AND CLOSE 2 NS BEFORE A REF EDGE
              let ref_cross = -1
              meas tran ref_cross when v(xsynth.ref)=$&half rise=1 td=$&start
              if ref_cross < 0
                echo "Error: run $name_value: no REF edge at the PFD from $&start s"
                quit 1
              end
              let ref_buffer = ref_cross - floor(ref_cross / period) * period
              let div_period = (fb_t2 - fb_t1) / 2
              let ahead = floor((now + 1.2n - fb_t2) / div_period) + 1
              let div_next = fb_t2 + ahead * div_period
              let ref_start = div_next - late - ref_buffer
              let width = period / 2 - 200p
              alter @vref[pulse] = [ 0 $&level $&ref_start 200p 200p $&width $&period ]
              let first_ref = div_next - late
              if first_ref < now + 3n
                let first_ref = first_ref + ceil((now + 3n - first_ref) / period) * period
              end
              let close = first_ref - 2n
              let close_high = close + 100p
              let pump_level = level * pumps
              alter @vpump[pwl] = [ 0 0 $&close 0 $&close_high $&pump_level 1 $&pump_level ]
              echo "$name_value $mode_value $&code $&trim $&vi_lock $&vi_next $&vi_mean $&f_fb $&f_tank $&ref_buffer $&div_next $&ref_start $&close" >> loop_runs.txt
              let stage = 4
              let settle = close - now + after
            end
          end
        end
      end
    end

    if stage eq -3
      * a calibration starts the search at code 4 with vi at vcm, before the kick
      let stage = 0
      let settle = first_stop - now
      let code = 4
      let vi_next = vcm_level
    end

    * GATE LEVEL AND CODE FOR THE NEXT READING
    if stage < 9
      if stage < 3
        let t_on = now + 0.1n
        let t_high = now + 0.2n
        let from = v(start_level)[length(time) - 1]
        alter @vstart_level[pwl] = [ 0 $&from $&t_on $&from $&t_high $&vi_next 1 $&vi_next ]
      end
      let b2_next = floor(code / 4)
      let b1_next = floor((code - 4 * b2_next) / 2)
      let b0_next = code - 4 * b2_next - 2 * b1_next
      let t_on = now + 0.1n
      let t_high = now + 0.2n
      let b0_from = v(band0)[length(time) - 1]
      let b1_from = v(band1)[length(time) - 1]
      let b2_from = v(band2)[length(time) - 1]
      let b0_to = level * b0_next
      let b1_to = level * b1_next
      let b2_to = level * b2_next
      alter @vband0[pwl] = [ 0 $&b0_from $&t_on $&b0_from $&t_high $&b0_to 1 $&b0_to ]
      alter @vband1[pwl] = [ 0 $&b1_from $&t_on $&b1_from $&t_high $&b1_to 1 $&b1_to ]
      alter @vband2[pwl] = [ 0 $&b2_from $&t_on $&b2_from $&t_high $&b2_to 1 $&b2_to ]
      let stop_at = now + settle
      echo "run $name_value stage $&stage at $&now s, next stop $&stop_at s"
      delete all
      stop when time = $&stop_at
      resume
    end
  end

  if stage eq 4
    let vd = v(xsynth.a_p) - v(xsynth.a_n)
    let lo = v(lo_p) - v(lo_n)
    let supply = -i(vdd)
    wrdata {$name_value}.txt v(xsynth.ref) v(xsynth.fb) v(xsynth.vi) v(xsynth.vp) vd lo supply
  end
  delete all
  destroy all
end
.endc
