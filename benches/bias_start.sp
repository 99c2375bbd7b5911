bias start-up from enable with diode loads

.option num_threads=1

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_src en 100
xdut en o1 o2 o3 o4 o5 o6 vcm vdd 0 bias

* WIRE ESTIMATES
cw1 o1 0 20f
cw2 o2 0 20f
cw3 o3 0 20f
cw4 o4 0 20f
cw5 o5 0 20f
cw6 o6 0 20f
cwv vcm 0 30f

* DIODE LOADS
va1 o1 d1 0
va2 o2 d2 0
va3 o3 d3 0
va4 o4 d4 0
va5 o5 d5 0
va6 o6 d6 0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=5 m=5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.tran 0.5n 1.2u 0 1n

.control
set num_threads=1
run
let t0 = 10n
meas tran i1 find i(va1) at=1u
meas tran i2 find i(va2) at=1u
meas tran i3 find i(va3) at=1u
meas tran i4 find i(va4) at=1u
meas tran i5 find i(va5) at=1u
meas tran i6 find i(va6) at=1u
meas tran vcm1 find v(vcm) at=1u
meas tran isup find i(vsup) at=1u
let h1 = 0.9*i1
let h2 = 0.9*i2
let h3 = 0.9*i3
let h4 = 0.9*i4
let h5 = 0.9*i5
let h6 = 0.9*i6
let hv = 0.9*vcm1
meas tran t1 when i(va1)=$&h1 rise=1
meas tran t2 when i(va2)=$&h2 rise=1
meas tran t3 when i(va3)=$&h3 rise=1
meas tran t4 when i(va4)=$&h4 rise=1
meas tran t5 when i(va5)=$&h5 rise=1
meas tran t6 when i(va6)=$&h6 rise=1
meas tran tv when v(vcm)=$&hv rise=1
meas tran ioff find i(vsup) at=9n
let r = i1*1e6
echo ib_vco_ua = $&r
let r = i2*1e6
echo ib_divbuf_ua = $&r
let r = i3*1e6
echo ib_cmldiv_ua = $&r
let r = i4*1e6
echo ib_out_ua = $&r
let r = i5*1e6
echo ib_cpp_ua = $&r
let r = i6*1e6
echo ib_cpi_ua = $&r
echo vcm_v = $&vcm1
let r = -isup*1e6
echo supply_ua = $&r
let r = -ioff*1e6
echo off_supply_ua = $&r
let r = (t1-t0)*1e9
echo t90_ib_vco_ns = $&r
let r = (t2-t0)*1e9
echo t90_ib_divbuf_ns = $&r
let r = (t3-t0)*1e9
echo t90_ib_cmldiv_ns = $&r
let r = (t4-t0)*1e9
echo t90_ib_out_ns = $&r
let r = (t5-t0)*1e9
echo t90_ib_cpp_ns = $&r
let r = (t6-t0)*1e9
echo t90_ib_cpi_ns = $&r
let r = (tv-t0)*1e9
echo t90_vcm_ns = $&r
.endc
.end
