* Oscillator start-up purity in each mode and code, and the divider with the tail off
.option num_threads=1
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/divider.spice
.param mode_sel=1 band_sel=0 vco_on=1 vco_rest=0 kick=1

* The bias is at its operating point from the start, as after the controller's
* BIAS state. The oscillator and its buffers start from their enable at t = 0.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvco_en vco_en 0 pwl(0 {vdd*vco_rest} 100p {vdd*vco_on})
vmode mode 0 {vdd*mode_sel}
vext ext 0 {vdd*(1-mode_sel)}
vband0 band0 0 {vdd*band_sel}
vband1 band1 0 {vdd*band_sel}
vband2 band2 0 {vdd*band_sel}
vprog prog 0 0

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR, preset state: vp and vi at vcm
xvco a_p a_n b_p b_n vcm vcm band0 band1 band2 mode vco_en ib_vco vdd 0 vco

* BUFFERS AND LOADS
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
xdiv a_p a_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire_fb fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2

* KICK: equal amplitude in both modes, v_A = 2 v_B in charge terms
ikick_ap 0 a_p pwl(0 0 30n 0 30.01n {3m*kick} 30.03n {3m*kick} 30.04n 0)
ikick_an a_n 0 pwl(0 0 30n 0 30.01n {3m*kick} 30.03n {3m*kick} 30.04n 0)
ikick_bp 0 b_p pwl(0 0 30n 0 30.01n {0.28m*kick} 30.03n {0.28m*kick} 30.04n 0)
ikick_bn b_n 0 pwl(0 0 30n 0 30.01n {0.28m*kick} 30.03n {0.28m*kick} 30.04n 0)

.control
set num_threads=1

* HEADROOM: tails, pairs and bias current at the operating point with the core enabled
alterparam vco_rest = 1
foreach m 1 0
  alterparam mode_sel = $m
  reset
  op
  let vds_n = @m.xvco.xcore.xm9.msky130_fd_pr__nfet_01v8[vds]
  let vdsat_n = @m.xvco.xcore.xm9.msky130_fd_pr__nfet_01v8[vdsat]
  let id_n = @m.xvco.xcore.xm9.msky130_fd_pr__nfet_01v8[id]
  let vds_s = @m.xvco.xcore.xm10.msky130_fd_pr__nfet_01v8[vds]
  let vdsat_s = @m.xvco.xcore.xm10.msky130_fd_pr__nfet_01v8[vdsat]
  let id_s = @m.xvco.xcore.xm10.msky130_fd_pr__nfet_01v8[id]
  let vds_x = @m.xvco.xcore.xm11.msky130_fd_pr__nfet_01v8[vds]
  let vdsat_x = @m.xvco.xcore.xm11.msky130_fd_pr__nfet_01v8[vdsat]
  let id_x = @m.xvco.xcore.xm11.msky130_fd_pr__nfet_01v8[id]
  let ib = @m.xvco.xcore.xm12.msky130_fd_pr__nfet_01v8[id]
  let vgs_p = v(vdd) - v(a_p)
  let vgs_n = v(b_p) - v(xvco.xcore.tail_n)
  echo vds_n vdsat_n id_n vds_s vdsat_s id_s vds_x vdsat_x id_x ib vgs_p vgs_n > startup_op_m{$m}.txt
  echo $&vds_n $&vdsat_n $&id_n $&vds_s $&vdsat_s $&id_s $&vds_x $&vdsat_x $&id_x $&ib $&vgs_p $&vgs_n >> startup_op_m{$m}.txt
  destroy all
end
alterparam vco_rest = 0

* PURITY: the spectrum is read from 50 to 80 ns, 20 ns after the kick, where the
* swing has settled. Steps give 50 a cycle at 5.26 and 2.63 GHz.
foreach m 1 0
  if $m = 1
    set step = 3.8p
  else
    set step = 7.6p
  end
  foreach c 0 1
    alterparam mode_sel = $m
    alterparam band_sel = $c
    reset
    tran $step 81n 0 $step
    rusage time
    let vd = v(a_p) - v(a_n)
    let iq = -i(vdd)
    wrdata startup_m{$m}_c{$c}.txt vd iq
    destroy all
  end
end

* tail off: the divider must stand still; 20 ps steps resolve a CML cell running on its own
alterparam vco_on = 0
alterparam kick = 0
reset
tran 20p 1.2u 0 20p
rusage time
wrdata startup_silent.txt v(fb)
.endc
.end
