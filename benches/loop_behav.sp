Dual-path loop with behavioural oscillator, divider, PFD and pumps

.option num_threads=1 method=trap reltol=1e-4
.include $ROOT/spice/behavioural.spice

* RUN SETTINGS
.param n=32 kvp=150e6 kvi=300e6 f_ref=150e6 vi_lock=0.9
.param phase_error=300p vi_offset=0 ibias_int=25u tstop=1u tmax=2p
.param ref_delay=2n
.param ref_cross={ref_delay + 110p}
.param vi_start={vi_lock+vi_offset}

* REFERENCE
* 50 ohm source with 200 ps edges into the pad and wire capacitance
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 200p 200p {0.5/f_ref - 200p} {1/f_ref})
Rref ref_source ref 50
Cref ref 0 200f

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
* vcm stands in for the bias cell output
Vcm vcm 0 0.9
Iprop vdd ibias_prop 25u
Iint vdd ibias_int {ibias_int}
* settings read by the measurements only
Vvi_lock vi_lock 0 {vi_lock}
Vf_ref f_ref 0 {f_ref}

* LOOP
Xpfd ref div up dn upb dnb vdd 0 pfd_behav
Xprop up dn upb dnb vp ibias_prop 0 vdd vdd vdd 0 cp_prop_behav
Xint up dn upb dnb vi ibias_int vdd vdd 0 cp_int_behav
Xfilter vp vi vcm 0 vdd 0 loop_filter_behav
Xosc vp vi vcm phase out_p out_n vdd 0 osc_behav f0={n*f_ref} kvp={kvp} kvi={kvi} vi0={vi_lock}
+ phase0={-n*f_ref*(ref_cross + phase_error)}
Xdiv phase div vdd 0 div_behav n={n}

* DIV lags REF by phase_error at the first edge, vi starts vi_offset from its lock value
.ic v(vi)={vi_start} v(xosc.excess)=0

.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
run
let vth = v(vdd)[0]/2
let period = 1/v(f_ref)[0]
let stop = time[length(time) - 1]

* LAST TEN REFERENCE CYCLES
let worst = -1
let failed = 0
let k = 0
while k < 10
  let window_to = stop - k*period
  let window_from = window_to - period
  let t_ref = -1
  meas tran t_ref when v(ref)=$&vth rise=1 from=$&window_from to=$&window_to
  if t_ref < 0
    let failed = 1
  end
  let div_from = t_ref - period/2
  let div_to = t_ref + period/2
  let t_div = -1
  meas tran t_div when v(div)=$&vth rise=1 from=$&div_from to=$&div_to
  if t_div < 0
    let failed = 1
  end
  let offset = abs(t_div - t_ref)
  if offset > worst
    let worst = offset
  end
  let k = k + 1
end

* FIRST EDGE AND vi AT THE END
let t_ref0 = -1
let t_div0 = -1
meas tran t_ref0 when v(ref)=$&vth rise=1
meas tran t_div0 when v(div)=$&vth rise=1
let vi_end = -1
let avg_from = stop - 10*period
meas tran vi_end avg v(vi) from=$&avg_from to=$&stop

if failed = 0
  let settled_ps = worst*1e12
  echo settled_ps = $&settled_ps
else
  echo error: an edge of the last ten reference cycles was not found
end
if t_ref0 > 0
  if t_div0 > 0
    let initial_ps = (t_div0 - t_ref0)*1e12
    echo initial_ps = $&initial_ps
  end
end
if vi_end > 0
  let vi_error_mv = (vi_end - v(vi_lock)[0])*1e3
  echo vi_error_mv = $&vi_error_mv
end
* UP AND DN WIDTHS, LAST FULL CYCLE
let pulse_from = stop - 2*period
let up_width = -1
let dn_width = -1
meas tran up_width trig v(up) val=$&vth td=$&pulse_from rise=1 targ v(up) val=$&vth td=$&pulse_from fall=1
meas tran dn_width trig v(dn) val=$&vth td=$&pulse_from rise=1 targ v(dn) val=$&vth td=$&pulse_from fall=1
if up_width > 0
  let up_ps = up_width*1e12
  echo up_ps = $&up_ps
end
if dn_width > 0
  let dn_ps = dn_width*1e12
  echo dn_ps = $&dn_ps
end

let steps = length(time)
echo time_steps = $&steps
rusage trantime tranpoints
.endc
.end
