div_ratio: whole divider from a differential tank stand-in, N = 32, 31, 16
.option num_threads=1
.param fin=4.83g vamp=0.25 vcm=1.0
.param b0=0 b1=0 b2=0 b3=0 b4=0 bext=0
.include $ROOT/spice/divider.spice

* SUPPLIES PER CELL GROUP AND BIAS
vbuf vdd_buf 0 {vdd}
vcml vdd_cml 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vlogic vdd 0 {vdd}
ibuf vdd ib_buf 25u
icml vdd ib_cml 25u

* TANK STAND-IN, 50 OHM PER SIDE
vsp sp 0 sin({vcm} {vamp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp sp in_p 50
rsn sn in_n 50

* PROGRAMMING LEVELS
vp0 p0 0 {b0*vdd}
vp1 p1 0 {b1*vdd}
vp2 p2 0 {b2*vdd}
vp3 p3 0 {b3*vdd}
vp4 p4 0 {b4*vdd}
vext ext 0 {bext*vdd}

xdiv in_p in_n fb p0 p1 p2 p3 p4 ext ib_buf ib_cml vdd_buf vdd_cml vdd_tspc 0 divider_core

* FB LOAD: PFD INPUT, CLK_CNT DIVIDER, WIRE
cpfd fb 0 5f
cwfb fb 0 10f
xcnt fb cnt vdd vdd 0 tspc_div2

.control
set num_threads=1
let fails = 0

* N = 32 AT 4.83GHZ
tran 4.1p 32n 0 4.1p
meas tran tin1 trig v(in_p) val=1.0 rise=20 targ v(in_p) val=1.0 rise=60
meas tran tfb1 trig v(fb) val=0.9 rise=2 targ v(fb) val=0.9 rise=4
meas tran ibuf1 avg i(vbuf) from=10n to=32n
meas tran icml1 avg i(vcml) from=10n to=32n
meas tran itspc1 avg i(vtspc) from=10n to=32n
if tin1 > 0 and tfb1 > 0
  let cyc1 = (tfb1/2)/(tin1/40)
* a period more than 0.05 cycles off an integer also counts as an error
  let err1 = abs(floor(cyc1 + 0.5) - 32) + floor(abs(cyc1 - floor(cyc1 + 0.5)) * 20)
  let ib1 = -ibuf1*1e3
  let ic1 = -icml1*1e3
  let it1 = -itspc1*1e3
  echo n32_cycles = $&cyc1
  echo n32_count_error = $&err1
  echo n32_buffer_ma = $&ib1
  echo n32_cml_ma = $&ic1
  echo n32_tspc_ma = $&it1
else
  echo n32_count_error failed
  let fails = fails + 1
end

* N = 31 AT 4.65GHZ
alterparam fin=4.65g
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam bext=1
reset
tran 4.3p 32n 0 4.3p
meas tran tin2 trig v(in_p) val=1.0 rise=20 targ v(in_p) val=1.0 rise=60
meas tran tfb2 trig v(fb) val=0.9 rise=2 targ v(fb) val=0.9 rise=4
meas tran ibuf2 avg i(vbuf) from=10n to=32n
meas tran icml2 avg i(vcml) from=10n to=32n
meas tran itspc2 avg i(vtspc) from=10n to=32n
if tin2 > 0 and tfb2 > 0
  let cyc2 = (tfb2/2)/(tin2/40)
  let err2 = abs(floor(cyc2 + 0.5) - 31) + floor(abs(cyc2 - floor(cyc2 + 0.5)) * 20)
  let ib2 = -ibuf2*1e3
  let ic2 = -icml2*1e3
  let it2 = -itspc2*1e3
  echo n31_cycles = $&cyc2
  echo n31_count_error = $&err2
  echo n31_buffer_ma = $&ib2
  echo n31_cml_ma = $&ic2
  echo n31_tspc_ma = $&it2
else
  echo n31_count_error failed
  let fails = fails + 1
end

* N = 16 AT 2.43GHZ
alterparam fin=2.43g
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam bext=1
reset
tran 8.2p 32n 0 8.2p
meas tran tin3 trig v(in_p) val=1.0 rise=20 targ v(in_p) val=1.0 rise=60
meas tran tfb3 trig v(fb) val=0.9 rise=2 targ v(fb) val=0.9 rise=4
meas tran ibuf3 avg i(vbuf) from=10n to=32n
meas tran icml3 avg i(vcml) from=10n to=32n
meas tran itspc3 avg i(vtspc) from=10n to=32n
if tin3 > 0 and tfb3 > 0
  let cyc3 = (tfb3/2)/(tin3/40)
  let err3 = abs(floor(cyc3 + 0.5) - 16) + floor(abs(cyc3 - floor(cyc3 + 0.5)) * 20)
  let ib3 = -ibuf3*1e3
  let ic3 = -icml3*1e3
  let it3 = -itspc3*1e3
  echo n16_cycles = $&cyc3
  echo n16_count_error = $&err3
  echo n16_buffer_ma = $&ib3
  echo n16_cml_ma = $&ic3
  echo n16_tspc_ma = $&it3
else
  echo n16_count_error failed
  let fails = fails + 1
end

echo ratio_failures = $&fails
.endc
.end
