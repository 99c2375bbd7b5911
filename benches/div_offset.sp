div_offset: div_buffer gate bias and output at rest against the tank common mode
.option num_threads=1
.param vcm=1.0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibuf vdd ib_buf 25u
icml vdd ib_cml 25u

* TANK AT REST, 50 OHM PER SIDE
vcm cm 0 {vcm}
rsp cm in_p 50
rsn cm in_n 50

* BUFFER LOADED BY THE FIRST DIVIDER CELL
xbuf in_p in_n ck_p ck_n ib_buf vdd 0 div_buffer
xcml ck_p ck_n vdd mod0 0 out0 ib_cml vdd 0 cml_div23
* wire estimates
cw1 ck_p 0 4f
cw2 ck_n 0 4f

.control
set num_threads=1
op
let gate_offset_mv = (v(xbuf.gp) - v(xbuf.gn))*1e3
let gate_cm_v = (v(xbuf.gp) + v(xbuf.gn))/2
let ibias_v = v(ib_buf)
echo gate_offset_mv = $&gate_offset_mv
echo gate_cm_v = $&gate_cm_v
echo ibias_v = $&ibias_v

* REST OUTPUT FROM 0.85 V TO VDD
alter vcm dc = 0.85
op
let rest_mv = (v(ck_p) - v(ck_n))*1e3
let vki = v(xcml.ki)
let vout = v(out0)
echo rest_output_mv_cm085 = $&rest_mv
echo converter_in_v_cm085 = $&vki
echo converter_out_v_cm085 = $&vout
alter vcm dc = 1.0
op
let rest_mv = (v(ck_p) - v(ck_n))*1e3
let vki = v(xcml.ki)
let vout = v(out0)
echo rest_output_mv_cm100 = $&rest_mv
echo converter_in_v_cm100 = $&vki
echo converter_out_v_cm100 = $&vout
alter vcm dc = 1.2
op
let rest_mv = (v(ck_p) - v(ck_n))*1e3
let vki = v(xcml.ki)
let vout = v(out0)
echo rest_output_mv_cm120 = $&rest_mv
echo converter_in_v_cm120 = $&vki
echo converter_out_v_cm120 = $&vout
alter vcm dc = 1.5
op
let rest_mv = (v(ck_p) - v(ck_n))*1e3
let vki = v(xcml.ki)
let vout = v(out0)
echo rest_output_mv_cm150 = $&rest_mv
echo converter_in_v_cm150 = $&vki
echo converter_out_v_cm150 = $&vout
alter vcm dc = 1.8
op
let rest_mv = (v(ck_p) - v(ck_n))*1e3
let vki = v(xcml.ki)
let vout = v(out0)
echo rest_output_mv_cm180 = $&rest_mv
echo converter_in_v_cm180 = $&vki
echo converter_out_v_cm180 = $&vout
.endc
.end
