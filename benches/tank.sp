* Tank modes in both secondary states, codes 0 and 7, coil Q 10 and 12
.option num_threads=1
.include $ROOT/spice/coils.spice
.include $ROOT/spice/vco.spice
.param mode_sel=1 band_sel=0 drive_a=1 drive_b=0

vdd vdd 0 {vdd}
vmode mode 0 {vdd*mode_sel}
vband0 band0 0 {vdd*band_sel}
vband1 band1 0 {vdd*band_sel}
vband2 band2 0 {vdd*band_sel}
ven en 0 {vdd}
vvi vi 0 0.9
vvp vp 0 0.9
ibias vdd ibias 25u

xvco a_p a_n b_p b_n vp vi band0 band1 band2 mode en ibias vdd 0 vco

* buffer inputs on tank A
cdiv_p a_p 0 25f
cdiv_n a_n 0 25f
cout_p a_p 0 50f
cout_n a_n 0 50f

* odd-mode test currents into A or B
ia_p 0 a_p dc 0 ac {drive_a}
ia_n a_n 0 dc 0 ac {drive_a}
ib_p 0 b_p dc 0 ac {drive_b}
ib_n b_n 0 dc 0 ac {drive_b}

.control
set num_threads=1
foreach q 10 12
  foreach m 1 0
    foreach c 0 1
      alterparam coil_q = $q
      alterparam mode_sel = $m
      alterparam band_sel = $c
      alterparam drive_a = 1
      alterparam drive_b = 0
      reset
      op
      let gm_p = @m.xvco.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
      let gm_n = @m.xvco.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
      let gm_s = @m.xvco.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]
      let gm_x = @m.xvco.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[gm]
      echo $&gm_p $&gm_n $&gm_s $&gm_x > tank_gm_m{$m}_c{$c}_q{$q}.txt
      ac lin 2801 1e9 8e9
      wrdata tank_a_m{$m}_c{$c}_q{$q}.txt v(a_p) v(b_p)
      alterparam drive_a = 0
      alterparam drive_b = 1
      reset
      ac lin 2801 1e9 8e9
      wrdata tank_b_m{$m}_c{$c}_q{$q}.txt v(a_p) v(b_p)
      destroy all
    end
  end
end
.endc
.end
