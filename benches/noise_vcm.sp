Filter resistor and vcm noise into a held vp, split by device

.option num_threads=1
.option sparse

* BIAS WITH DIODE LOADS
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_divbuf ib_divbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cml ib_cmldiv ib_cmldiv 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vcm vcm 0 20f

* FILTER WITH vp AND vi HELD
* Both holds are moved onto vcm after the first operating point, so no DC flows in R.
xfilter vp vi vcm 0 vdd 0 loop_filter
vhold vp_hold 0 dc 0.9 ac 0
vsense vp_hold vp 0
hsense i_vp 0 vsense 1
vhold_vi vi 0 0.9

* SAME FILTER ON AN IDEAL vcm, TO TAKE C2 OUT OF THE IMPEDANCE
xideal vp_ideal vi_ideal vcm_ideal 0 vdd 0 loop_filter
vcm_ideal vcm_ideal 0 0.9
vhold_ideal vp_ideal 0 dc 0.9 ac 0
vhold_vi_ideal vi_ideal 0 0.9

* DUMMY NOISE INPUT
vac acin 0 dc 0 ac 1
racin acin 0 1k

.control
set num_threads=1
op
let vcm_dc = v(vcm)
echo vcm_v = $&vcm_dc
alter vhold dc = $&vcm_dc
alter vhold_vi dc = $&vcm_dc
alter vcm_ideal dc = $&vcm_dc
alter vhold_ideal dc = $&vcm_dc
alter vhold_vi_ideal dc = $&vcm_dc

* NOISE CURRENT INTO vp BY DEVICE, pA PER ROOT Hz
foreach freq 100k 1meg 3meg 10meg
  noise v(i_vp) vac lin 1 $freq $freq 1
  let total = onoise_spectrum*1e12
  let r_filter = sqrt(onoise_r.xfilter.xr1.x0.rbody^2 + onoise_r.xfilter.xr1.x0.rhead^2)*1e12
  let mv1 = onoise.m.xbias.xmv1.msky130_fd_pr__pfet_01v8*1e12
  let mv1_flicker = onoise.m.xbias.xmv1.msky130_fd_pr__pfet_01v8.1overf*1e12
  let r2 = sqrt(onoise_r.xbias.xr2.x0.rbody^2 + onoise_r.xbias.xr2.x0.rhead^2)*1e12
  let mv2 = onoise.m.xbias.xmv2.msky130_fd_pr__nfet_01v8*1e12
  let mn1 = onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8*1e12
  let mn1_flicker = onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.1overf*1e12
  let mn2 = onoise.m.xbias.xmn2.msky130_fd_pr__nfet_01v8*1e12
  let mn2_flicker = onoise.m.xbias.xmn2.msky130_fd_pr__nfet_01v8.1overf*1e12
  let mp1 = onoise.m.xbias.xmp1.msky130_fd_pr__pfet_01v8*1e12
  let mp2 = onoise.m.xbias.xmp2.msky130_fd_pr__pfet_01v8*1e12
  let mp2_flicker = onoise.m.xbias.xmp2.msky130_fd_pr__pfet_01v8.1overf*1e12
  let r1 = sqrt(onoise_r.xbias.xr1.x0.rbody^2 + onoise_r.xbias.xr1.x0.rhead^2)*1e12
  let core = sqrt(mn1^2 + mn2^2 + mp1^2 + mp2^2 + r1^2)
  let branch = sqrt(mv1^2 + r2^2 + mv2^2)
  let vcm_part = sqrt(total^2 - r_filter^2)
  let other = sqrt(abs(total^2 - r_filter^2 - core^2 - branch^2))
  echo total_pa_$freq = $&total
  echo r_filter_pa_$freq = $&r_filter
  echo vcm_pa_$freq = $&vcm_part
  echo core_pa_$freq = $&core
  echo mn1_pa_$freq = $&mn1
  echo mn1_flicker_pa_$freq = $&mn1_flicker
  echo mn2_pa_$freq = $&mn2
  echo mn2_flicker_pa_$freq = $&mn2_flicker
  echo mp1_pa_$freq = $&mp1
  echo mp2_pa_$freq = $&mp2
  echo mp2_flicker_pa_$freq = $&mp2_flicker
  echo r1_pa_$freq = $&r1
  echo branch_pa_$freq = $&branch
  echo mv1_pa_$freq = $&mv1
  echo mv1_flicker_pa_$freq = $&mv1_flicker
  echo r2_pa_$freq = $&r2
  echo mv2_pa_$freq = $&mv2
  echo other_pa_$freq = $&other
  destroy all
end

* SERIES IMPEDANCE OF R AND vcm, AND THE vp NODE
* The ideal copy's admittance less 1/R is C2 alone, which is taken off.
alter vhold ac = 1
alter vhold_ideal ac = 1
ac lin 1 1k 1k
let r_dc = -1/real(i(vhold_ideal))
let zr = real(1/i(vsense))/1e3
let rk = r_dc/1e3
echo r_filter_kohm = $&rk
echo r_series_1k_kohm = $&zr
set r_ohm = $&r_dc
ac lin 1 3.5meg 3.5meg
let z = 1/(i(vsense) + i(vhold_ideal) + 1/$r_ohm)
let zr = real(z)/1e3
let zi = imag(z)/1e3
let zm = abs(z)/1e3
echo r_series_3p5m_kohm = $&zr
echo x_series_3p5m_kohm = $&zi
echo z_series_3p5m_kohm = $&zm
let z = 1/i(vsense)
let zm = abs(z)/1e3
let zp = 180*cph(z)/pi
echo z_vp_3p5m_kohm = $&zm
echo z_vp_3p5m_deg = $&zp
.endc
.end
