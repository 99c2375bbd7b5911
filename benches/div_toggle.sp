div_toggle: cml_div23 at 6 GHz and tspc_div23 at 3.2 GHz
.option num_threads=1
.param fin=6g pcml=1 ptspc=1 vamp=0.25 vcm=1.0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
icml vdd ib_cml 25u
ibuf vdd ib_buf 25u

* TANK STAND-IN, 50 OHM PER SIDE
vsp sp 0 sin({vcm} {vamp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp sp in_p 50
rsn sn in_n 50

* CELLS UNDER TEST
vpc pc 0 {pcml*vdd}
vpt pt 0 {ptspc*vdd}
xbuf in_p in_n ck_p ck_n ib_buf vdd 0 div_buffer
xcml ck_p ck_n vdd mod0 pc out0 ib_cml vdd 0 cml_div23
xts out0 vdd mod1 pt out1 0 vdd 0 tspc_div23
* wire estimates
cw1 ck_p 0 4f
cw2 ck_n 0 4f
cw3 out0 0 3f
cw4 mod0 0 3f
cw5 mod1 0 3f
cw6 out1 0 3f

* LOADS: PFD INPUT AND CLK_CNT DIVIDER ON MOD_OUT, NEXT CELL CLOCK ON OUT1
cpfd mod0 0 5f
cwfb mod0 0 10f
xcnt mod0 cnt vdd vdd 0 tspc_div2
xnext out1 vdd nmod vdd nout 0 vdd 0 tspc_div23

.control
set num_threads=1
let fails = 0

* 6 GHZ, CML CELL SET TO 3
tran 3.3p 14n 0 3.3p
meas tran tref1 trig v(in_p) val=1.0 rise=30 targ v(in_p) val=1.0 rise=60
meas tran tout1 trig v(out0) val=0.9 rise=12 targ v(out0) val=0.9 rise=22
if tref1 > 0 and tout1 > 0
  let ratio1 = (tout1/10)/(tref1/30)
  echo cml_ratio_n3 = $&ratio1
else
  echo cml_ratio_n3 failed
  let fails = fails + 1
end

* 6 GHZ, CML CELL SET TO 2
alterparam pcml=0
reset
tran 3.3p 14n 0 3.3p
meas tran tref2 trig v(in_p) val=1.0 rise=40 targ v(in_p) val=1.0 rise=80
meas tran tout2 trig v(out0) val=0.9 rise=20 targ v(out0) val=0.9 rise=40
if tref2 > 0 and tout2 > 0
  let ratio2 = (tout2/20)/(tref2/40)
  echo cml_ratio_n2 = $&ratio2
else
  echo cml_ratio_n2 failed
  let fails = fails + 1
end

* 6.4 GHZ INPUT, TSPC CELL CLOCKED AT 3.2 GHZ, SET TO 3
alterparam fin=6.4g
alterparam ptspc=1
reset
tran 3.1p 15n 0 3.1p
meas tran tref3 trig v(out0) val=0.9 rise=24 targ v(out0) val=0.9 rise=42
meas tran tout3 trig v(out1) val=0.9 rise=8 targ v(out1) val=0.9 rise=14
if tref3 > 0 and tout3 > 0
  let ratio3 = (tout3/6)/(tref3/18)
  let fclk3 = 18/tref3/1e9
  echo tspc_clock_ghz = $&fclk3
  echo tspc_ratio_n3 = $&ratio3
else
  echo tspc_ratio_n3 failed
  let fails = fails + 1
end

* SAME CLOCK, TSPC CELL SET TO 2
alterparam ptspc=0
reset
tran 3.1p 15n 0 3.1p
meas tran tref4 trig v(out0) val=0.9 rise=24 targ v(out0) val=0.9 rise=42
meas tran tout4 trig v(out1) val=0.9 rise=10 targ v(out1) val=0.9 rise=19
if tref4 > 0 and tout4 > 0
  let ratio4 = (tout4/9)/(tref4/18)
  echo tspc_ratio_n2 = $&ratio4
else
  echo tspc_ratio_n2 failed
  let fails = fails + 1
end

echo toggle_failures = $&fails
.endc
.end
