cp_prop and cp_int static currents against output voltage and trim

.option num_threads=1
.param pu=0 pd=0 t0=0 t1=1 ena=1

* SUPPLY, BIAS AND CONTROLS
vsup vdd 0 {vdd}
ibp vdd ibp 25u
ibi vdd ibi 25u
ven en 0 {vdd*ena}
vup up 0 {vdd*pu}
vupb upb 0 {vdd*(1-pu)}
vdn dn 0 {vdd*pd}
vdnb dnb 0 {vdd*(1-pd)}
vt0 trim0 0 {vdd*t0}
vt1 trim1 0 {vdd*t1}

* PUMPS WITH HELD OUTPUTS
xprop up dn upb dnb vp ibp trim0 trim1 en vdd 0 cp_prop
xint up dn upb dnb vi ibi en vdd 0 cp_int
vvp vp 0 0.9
vvi vi 0 0.9

* LOOP FILTER WITH PRESET OPEN
xlf fvp fvi fvcm 0 vdd 0 loop_filter
vfvcm fvcm 0 0.9
vfvp fvp 0 dc 1.0 ac 1
vfvi fvi 0 dc 0.9 ac 1

.control
set num_threads=1

* integral pump at vi 0.5, 0.9 and 1.3 V
alterparam pu=1
alterparam pd=0
reset
dc vvi 0.5 1.3 0.4
let iup = i(vvi)
alterparam pu=0
alterparam pd=1
reset
dc vvi 0.5 1.3 0.4
let idn = -i(vvi)
let iupa = dc1.iup
let idna = dc2.idn
let k = 0
foreach lab 0v5 0v9 1v3
  let u = iupa[k]*1e6
  let d = idna[k]*1e6
  let mm = 200*(u-d)/(u+d)
  echo cpi_up_ua_$lab = $&u
  echo cpi_dn_ua_$lab = $&d
  echo cpi_mismatch_pct_$lab = $&mm
  let k = k + 1
end

* integral pump leakage with both switches off
alterparam pu=0
alterparam pd=0
reset
dc vvi 0.5 1.3 0.4
let leak = abs(i(vvi))*1e9
let lmax = vecmax(leak)
echo cpi_idle_leak_na = $&lmax

* proportional pump over its range at the nominal code
alterparam t0=0
alterparam t1=1
alterparam pu=1
alterparam pd=0
reset
dc vvp 0.45 1.35 0.45
let iup = i(vvp)
alterparam pu=0
alterparam pd=1
reset
dc vvp 0.45 1.35 0.45
let idn = -i(vvp)
let iupa = dc4.iup
let idna = dc5.idn
let k = 0
foreach lab 0v45 0v9 1v35
  let u = iupa[k]*1e6
  let d = idna[k]*1e6
  let mm = 200*(u-d)/(u+d)
  echo cpp_up_ua_$lab = $&u
  echo cpp_dn_ua_$lab = $&d
  echo cpp_mismatch_pct_$lab = $&mm
  let k = k + 1
end

* proportional pump at vp = vcm for every trim code
foreach code 0 1 2 3
  let b0 = $code % 2
  let b1 = floor($code / 2)
  alterparam t0=$&b0
  alterparam t1=$&b1
  alterparam pu=1
  alterparam pd=0
  reset
  op
  let u = i(vvp)*1e6
  set upval = "$&u"
  alterparam pu=0
  alterparam pd=1
  reset
  op
  let d = -i(vvp)*1e6
  let upv = $upval
  let mm = 200*(upv-d)/(upv+d)
  echo cpp_up_ua_code$code = $upval
  echo cpp_dn_ua_code$code = $&d
  echo cpp_mismatch_pct_code$code = $&mm
end

alterparam pu=0
alterparam pd=0
reset
op
let isup = -i(vsup)*1e6
echo idle_supply_ua = $&isup

* both pumps disabled
alterparam ena=0
reset
dc vvi 0.5 1.3 0.4
let leak = abs(i(vvi))*1e9
let lmax = vecmax(leak)
echo cpi_off_leak_na = $&lmax
let leak = abs(i(vvp))*1e9
let lmax = vecmax(leak)
echo cpp_off_leak_na = $&lmax
let isup = -i(vsup)*1e6
let smax = vecmax(isup)
echo off_supply_ua = $&smax
alterparam ena=1
reset
* filter values from DC and 1 MHz currents
ac lin 1 1meg 1meg
let rf = 1/abs(real(i(vfvp)))/1e3
let c2 = abs(imag(i(vfvp)))/(2*pi*1meg)*1e12
let ci = abs(imag(i(vfvi)))/(2*pi*1meg)*1e12
echo filter_r_kohm = $&rf
echo filter_c2_pf = $&c2
echo filter_ci_pf = $&ci

* Ip R at vcm and the nominal code, which the loop gain follows
let ipr = (dc4.iup[1] + dc5.idn[1])/2*rf*1e3
echo cpp_ip_r_v = $&ipr
.endc
.end
