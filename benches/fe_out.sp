fe_out cml_out from a 4.83 GHz differential sine into the mixer load
.option num_threads=1
.param input_cm=1.0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias 0 ibias 25u

* TANK A STAND-IN, 50 OHM PER SIDE
vsource_p source_p 0 dc {input_cm} ac 0.5 sin({input_cm} 0.25 4.83g 0 0 0)
vsource_n source_n 0 dc {input_cm} ac 0.5 180 sin({input_cm} 0.25 4.83g 0 0 180)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* DEVICE UNDER TEST
xout in_p in_n lo_p lo_n ibias vdd vss cml_out

* MIXER LOAD AND WIRE ESTIMATES
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
cwire_p lo_p 0 10f
cwire_n lo_n 0 10f
cwire_in_p in_p 0 5f
cwire_in_n in_n 0 5f

.control
set num_threads=1

* NOMINAL COMMON MODE
tran 4.14p 4.55n 0 4.14p
let output = v(lo_p) - v(lo_n)
meas tran high max output from=2.48n to=4.55n
meas tran low min output from=2.48n to=4.55n
meas tran supply avg i(vsupply) from=2.48n to=4.55n
meas tran output_cm avg v(lo_p) from=2.48n to=4.55n
meas tran tail avg v(xout.tail) from=2.48n to=4.55n
let swing = high - low
let supply_ma = -supply * 1e3
echo swing_vppd = $&swing
echo supply_ma = $&supply_ma
echo output_cm_v = $&output_cm
echo tail_v = $&tail

ac lin 1 4.83g 4.83g
let admittance = (v(source_p) - v(in_p)) / 50 / v(in_p)
let cin = real(imag(admittance) / (2 * pi * 4.83e9) * 1e15)
echo input_cap_ff = $&cin

* LOWEST TANK COMMON MODE
alterparam input_cm=0.85
reset
tran 4.14p 4.55n 0 4.14p
let output = v(lo_p) - v(lo_n)
meas tran high_lcm max output from=2.48n to=4.55n
meas tran low_lcm min output from=2.48n to=4.55n
let swing_lcm = high_lcm - low_lcm
echo swing_low_cm_vppd = $&swing_lcm
rusage totaltime
.endc
.end
