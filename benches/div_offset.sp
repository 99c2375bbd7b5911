div_offset: built-in input offset of div_buffer and its output at rest
.option num_threads=1
.param vcm=1.0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibuf vdd ib_buf 25u
icml vdd ib_cml 25u

* DIFFERENTIAL DC INPUT AROUND THE TANK COMMON MODE
vdm dm 0 0
vcm cm 0 {vcm}
ep in_p cm dm 0 0.5
en cm in_n dm 0 0.5

* BUFFER LOADED BY THE FIRST DIVIDER CELL
xbuf in_p in_n ck_p ck_n ib_buf vdd 0 div_buffer
xcml ck_p ck_n vdd mod0 0 out0 ib_cml vdd 0 cml_div23
* wire estimates
cw1 ck_p 0 4f
cw2 ck_n 0 4f

.control
set num_threads=1
op
let rest = v(ck_p) - v(ck_n)
let rest_mv = rest*1e3
let cm_out = (v(ck_p) + v(ck_n))/2
echo rest_output_mv = $&rest_mv
echo output_cm_v = $&cm_out
dc vdm -0.2 0.2 0.001
let vout = v(ck_p) - v(ck_n)
meas dc vtrip find v(dm) when vout=0
let offset_mv = abs(vtrip)*1e3
echo input_offset_mv = $&offset_mv
.endc
.end
