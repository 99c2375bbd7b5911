.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/synth.spice
.param high=1 fref=150e6 vco_at=2n

vdd vdd 0 {vdd}

* REFERENCE: 50 ohm source, 200 ps edges, pad and wire at the pin
vref ref_src 0 pulse(0 {vdd} 0 200p 200p {0.5/fref-200p} {1/fref})
rref ref_src ref_in 50
cpad ref_in 0 200f

* CONTROL LEVELS: code 4, high or low mode, N = 32 with ext low, N = 16 with ext high, Ip trim 320 uA
* The code, the preset, the pump enable and the vi start gate are 4-point PWL
* sources, so that the run can move them with alter while it is stopped.
vband0 band0 0 pwl(0 0 1n 0 2n 0 1 0)
vband1 band1 0 pwl(0 0 1n 0 2n 0 1 0)
vband2 band2 0 pwl(0 {vdd} 1n {vdd} 2n {vdd} 1 {vdd})
vpreset preset 0 pwl(0 {vdd} 1n {vdd} 2n {vdd} 1 {vdd})
vpump en_pump 0 pwl(0 0 1n 0 2n 0 1 0)
vmode mode 0 {vdd*high}
vext ext 0 {vdd*(1-high)}
vprog prog 0 0
vtrim1 trim1 0 {vdd}
vrst rst_n 0 {vdd}

* ENABLES
* The bias is on from the operating point, as at the end of BIAS, and the
* oscillator starts from rest at vco_at, as in START.
ven en 0 {vdd}
ven_vco en_vco 0 pwl(0 0 {vco_at} 0 {vco_at+100p} {vdd})

xsynth ref_in lo_p lo_n clk_ctl clk_cnt out_of_window
+ band0 band1 band2 mode prog prog prog prog prog ext prog trim1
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
* It sets vi for the two calibration readings and for the start value, so that
* vcm never carries the charge of C_I. It opens over 3 ns, which sends most of
* its channel charge back to the bench level.
vstart_level start_level 0 pwl(0 0.9 1n 0.9 2n 0.9 1 0.9)
vstart_on start_on 0 pwl(0 0 1n 0 2n 0 1 0)
vstart_off start_off 0 pwl(0 {vdd} 1n {vdd} 2n {vdd} 1 {vdd})
xstart_n xsynth.vi start_on start_level 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstart_p start_level start_off xsynth.vi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* TANK KICK
* The enable step is symmetric, so a 20 ps current pulse 20 ns after it gives
* the coils their first current, in the selected mode's pattern (tank B against
* tank A in the high mode, with it in the low mode).
ikick_ap 0 xsynth.a_p pwl(0 0 {vco_at+20n} 0 {vco_at+20.01n} 3m {vco_at+20.03n} 3m {vco_at+20.04n} 0)
ikick_an xsynth.a_n 0 pwl(0 0 {vco_at+20n} 0 {vco_at+20.01n} 3m {vco_at+20.03n} 3m {vco_at+20.04n} 0)
ikick_bp xsynth.b_p 0 pwl(0 0 {vco_at+20n} 0 {vco_at+20.01n} {0.5m*(2*high-1)} {vco_at+20.03n} {0.5m*(2*high-1)} {vco_at+20.04n} 0)
ikick_bn 0 xsynth.b_n pwl(0 0 {vco_at+20n} 0 {vco_at+20.01n} {0.5m*(2*high-1)} {vco_at+20.03n} {0.5m*(2*high-1)} {vco_at+20.04n} 0)
.ic v(xsynth.vi)=0.9 v(xsynth.vp)=0.9

* SAVED NODES
.save v(xsynth.a_p) v(xsynth.a_n) v(xsynth.vi) v(xsynth.vp) v(xsynth.ref) v(xsynth.fb)
.save v(lo_p) v(lo_n) v(vdd) i(vdd) v(band0) v(band1) v(band2) v(start_level)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOOP RUNS
* One transient a run. It stops for every reading, and each source that it
* moves with alter changes 0.1 ns after the stop, so the part already computed
* keeps its values.
echo "name mode stage end_s code vi_v f_first_hz f_second_hz" > loop_search.txt
echo "name mode code vcm_v f_vcm_hz vi_second_v f_second_hz vi_third_v f_third_hz vi_lock_v vi_start_v vi_measured_v f_start_hz ref_buffer_s div_next_s ref_start_s close_s" > loop_runs.txt
set run = 0
repeat $#run_names
  let next = $run + 1
  set run = $&next
  set name_value = $run_names[$run]
  set mode_value = $run_modes[$run]
  set pumps_value = $run_pumps[$run]
  set offset_value = $run_vi_offset[$run]
  set late_value = $run_div_late[$run]
  set after_value = $run_after_close[$run]
  let divide = 16 + 16 * $mode_value
  let step = 128e-12 / divide
  set step_value = $&step
  let crossings = 1.5 * divide + 1
  set crossings_value = $&crossings
  let middle = 0.75 * divide + 1
  set middle_value = $&middle

  alterparam high = $mode_value
  reset
  delete all
  stop when time = 0.25u
  tran $step_value 3u 0 $step_value

  let level = v(vdd)[0]
  let half = level / 2
  let target = (16 + 16 * $mode_value) * 150e6
  let periods = 12 + 12 * $mode_value
  let period = 1 / 150e6
  let pumps = $pumps_value
  let offset = $offset_value
  let late = $late_value
  let after = $after_value
  let low = 0
  let top = 7
  let code = 4
  let best = -1
  let f_code = vector(8) * 0
  let probes = 0
  let stage = 0
  while stage < 4
    * CARRIER OVER THE LAST 12 NS
    let vd = v(xsynth.a_p) - v(xsynth.a_n)
    let now = time[length(time) - 1]
    let start = now - 12n
    meas tran read_t1 when vd=0 rise=1 td=$&start
    meas tran read_t2 when vd=0 rise=$middle_value td=$&start
    meas tran read_t3 when vd=0 rise=$crossings_value td=$&start
    meas tran read_vi avg v(xsynth.vi) from=$&start to=$&now
    let f_first = periods / (read_t2 - read_t1)
    let f_second = periods / (read_t3 - read_t2)
    let f_read = 2 * periods / (read_t3 - read_t1)
    echo "$name_value $mode_value $&stage $&now $&code $&read_vi $&f_first $&f_second" >> loop_search.txt
    let settle = 20n

    * SEARCH: largest code at or above N fref, then its slower neighbour
    if stage eq 0
      let f_code[code] = f_read
      let vcm_level = read_vi
      let probes = probes + 1
      if low <= top
        if f_read >= target
          let best = code
          let low = code + 1
        else
          let top = code - 1
        end
      end
      if low <= top
        let code = floor((low + top + 1) / 2)
      else
        let code = best + 1
        if best < 0
          let code = 0
        end
        if best eq 7
          let code = 7
        end
        if f_code[code] > 0
          * nearer of the best code and its neighbour
          if best < 0
            let best = 0
          end
          if best < 7
            if target - f_code[best + 1] < f_code[best] - target
              let best = best + 1
            end
          end
          let code = best
          let f_vcm = f_code[best]
          let stage = 1
          let vi_second = vcm_level - 0.2
          if f_vcm < target
            let vi_second = vcm_level + 0.2
          end
          let vi_next = vi_second
          let t_on = now + 0.1n
          let t_high = now + 0.2n
          let t_gate = now + 0.3n
          let t_gate_high = now + 0.4n
          alter @vpreset[pwl] = [ 0 $&level $&t_on $&level $&t_high 0 1 0 ]
          alter @vstart_on[pwl] = [ 0 0 $&t_gate 0 $&t_gate_high $&level 1 $&level ]
          alter @vstart_off[pwl] = [ 0 $&level $&t_gate $&level $&t_gate_high 0 1 0 ]
        end
      end
      if probes >= 6
        echo "band search did not end in six readings" > loop_failed.txt
        quit 1
      end
    else
      * VI READINGS ON THE CHOSEN CODE
      if stage eq 1
        let f_vi_second = f_read
        let vi_second = read_vi
        let stage = 2
        let vi_next = vcm_level + (vi_second - vcm_level) * (target - f_vcm) / (f_vi_second - f_vcm)
      else
        if stage eq 2
          let f_vi_third = f_read
          let vi_third = read_vi
          let stage = 3
          * the pair of readings that brackets N fref, or the outer pair
          let vi_lock = vi_third + (vi_second - vi_third) * (target - f_vi_third) / (f_vi_second - f_vi_third)
          if (target - f_vi_third) * (target - f_vcm) < 0
            let vi_lock = vi_third + (vcm_level - vi_third) * (target - f_vi_third) / (f_vcm - f_vi_third)
          end
          let vi_next = vi_lock + offset
          let t_open = now + 16n
          let t_open_low = now + 19n
          alter @vstart_on[pwl] = [ 0 $&level $&t_open $&level $&t_open_low 0 1 0 ]
          alter @vstart_off[pwl] = [ 0 0 $&t_open 0 $&t_open_low $&level 1 $&level ]
          * stop while REF is low, so that moving it makes no step
          let ready = now + 31n
          let settle = ceil((ready - period / 2 - 0.3n) / period) * period + period / 2 + 0.3n - now
        else
          * PLACE REF AND CLOSE
          let f_start = f_read
          let vi_measured = read_vi
          meas tran ref_cross when v(xsynth.ref)=$&half rise=1 td=$&start
          let ref_buffer = ref_cross - floor(ref_cross / period) * period
          meas tran div_t1 when v(xsynth.fb)=$&half rise=1 td=$&start
          meas tran div_t2 when v(xsynth.fb)=$&half rise=2 td=$&start
          let div_period = div_t2 - div_t1
          let ahead = floor((now + 1.2n - div_t2) / div_period) + 1
          let div_next = div_t2 + ahead * div_period
          let ref_start = div_next - late - ref_buffer
          let width = period / 2 - 200p
          alter @vref[pulse] = [ 0 $&level $&ref_start 200p 200p $&width $&period ]
          let close = now + 10n
          let close_high = close + 100p
          let pump_level = level * pumps
          alter @vpump[pwl] = [ 0 0 $&close 0 $&close_high $&pump_level 1 $&pump_level ]
          echo "$name_value $mode_value $&best $&vcm_level $&f_vcm $&vi_second $&f_vi_second $&vi_third $&f_vi_third $&vi_lock $&vi_next $&vi_measured $&f_start $&ref_buffer $&div_next $&ref_start $&close" >> loop_runs.txt
          let stage = 4
          let settle = close - now + after
        end
      end
    end

    * START GATE LEVEL FOR THE NEXT READING
    if stage > 0
      if stage < 4
        let t_on = now + 0.1n
        let t_high = now + 0.2n
        let from = v(start_level)[length(time) - 1]
        alter @vstart_level[pwl] = [ 0 $&from $&t_on $&from $&t_high $&vi_next 1 $&vi_next ]
      end
    end

    * CODE FOR THE NEXT READING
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
    delete all
    stop when time = $&stop_at
    resume
  end

  let vd = v(xsynth.a_p) - v(xsynth.a_n)
  let lo = v(lo_p) - v(lo_n)
  let supply = -i(vdd)
  wrdata {$name_value}.txt v(xsynth.ref) v(xsynth.fb) v(xsynth.vi) v(xsynth.vp) vd lo supply
  delete all
  destroy all
end
.endc
