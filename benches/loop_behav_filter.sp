Loop filter stand-in values from small-signal impedances

.option num_threads=1
.include $ROOT/spice/behavioural.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vpreset preset 0 0
Xfilter vp vi vcm preset vdd 0 loop_filter_behav
Ivp 0 vp dc 0 ac 1
Ivi 0 vi dc 0 ac 1
Rvi_dc vi vcm 1e12

.ac dec 10 1 10e9

.control
set num_threads=1
run
let z_vp = abs(v(vp))
let z_vi = abs(v(vi))
meas ac r_ohm find z_vp at=10
meas ac z_vp_1g find z_vp at=1e9
meas ac z_vi_1m find z_vi at=1e6
let r_kohm = r_ohm/1e3
let c2_pf = 1e12/(2*pi*1e9*z_vp_1g)
let ci_pf = 1e12/(2*pi*1e6*z_vi_1m)
echo r_kohm = $&r_kohm
echo c2_pf = $&c2_pf
echo ci_pf = $&ci_pf
.endc
.end
