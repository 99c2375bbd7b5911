count_cml_div23: drawn cml_div23 behind div_buffer at 2.3 and 5.5 GHz, both ratios
.include $ROOT/build/net/div_buffer.spice
.include $ROOT/build/net/tspc_div23.spice
.option num_threads=1 method=trap
.param fin=2.3g pcml=1 vamp=0.25 vcm=1.0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
icml vdd ib_cml 25u
ibuf vdd ib_buf 25u

* TANK STAND-IN, 50 OHM PER SIDE
vsp sp 0 sin({vcm} {vamp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {vamp} {fin} 0 0 180)
rsp sp in_p 50
rsn sn in_n 50

* CELL UNDER TEST
vpc pc 0 {pcml*vdd}
xbuf in_p in_n ck_p ck_n ib_buf vdd 0 div_buffer
xcml ck_p ck_n vdd mod0 pc out ib_cml vdd 0 cml_div23
cw1 ck_p 0 4f
cw2 ck_n 0 4f
cw3 out 0 3f
cw4 mod0 0 3f
cpfd mod0 0 5f
cwfb mod0 0 10f

* NEXT CELL ON OUT
xnext out vdd nmod vdd nout 0 vdd 0 tspc_div23
cw5 nout 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The first 8 ns are left out of every table, because the converter's coupling
* capacitor needs a few nanoseconds to settle once the latches start to toggle.

* 2.3 GHZ
tran 8p 34n 8n 8p
let clk = v(ck_p) - v(ck_n)
wrdata count_r3_2300mhz.txt clk out

alterparam pcml=0
reset
tran 8p 34n 8n 8p
let clk = v(ck_p) - v(ck_n)
wrdata count_r2_2300mhz.txt clk out

* 5.5 GHZ
alterparam fin=5.5g
alterparam pcml=1
reset
tran 3.5p 21n 8n 3.5p
let clk = v(ck_p) - v(ck_n)
wrdata count_r3_5500mhz.txt clk out

alterparam pcml=0
reset
tran 3.5p 21n 8n 3.5p
let clk = v(ck_p) - v(ck_n)
wrdata count_r2_5500mhz.txt clk out
.endc
.end
