* Oscillator at set or ramped vi, vp and code, loaded by cml_out and the divider
.option num_threads=1 method=trap
.include @header@
.include @netlist@
.include @root@/spice/coils.spice
.include @root@/spice/vco.spice
.include @root@/spice/divider.spice
.param high=1 b0=0 b1=0 b2=0 vi_set=0.9 vp_shift=0 rest=0 kick=1 kick_at=1n

vdd vdd 0 {vdd}
ven en 0 {vdd}
vmode mode 0 {vdd*high}
vext ext 0 {vdd*(1-high)}
@bands@
vprog prog 0 0

* The oscillator is on from its operating point, so the varactor gates start at
* their bias, unless rest is set: then en_vco rises at 1 ns from a tank at rest.
ven_vco en_vco 0 pwl(0 {vdd*(1-rest)} 1n {vdd*(1-rest)} 1.1n {vdd})

* BIAS, with the pumps' input diodes on their outputs
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TUNING INPUTS
* vp sits vp_shift above the bias cell's vcm, as it does through R in the loop.
@tuning@
cw_vp vp 0 15f
cw_vi vi 0 15f

* OSCILLATOR AND OUTPUT BUFFER
xvco a_p a_n b_p b_n vp vi band0 band1 band2 mode en_vco ib_vco vdd 0 vco
cw_ap a_p 0 15f
cw_an a_n 0 15f
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f

* DIVIDER
@divider@

* KICK
* A 20 ps current pulse in the selected mode's pattern (tank B against tank A in
* the high mode, with it in the low). kick = 1e-3 gives about the tank's kT/C.
ikick_ap 0 a_p pwl(0 0 {kick_at} 0 {kick_at+10p} {3m*kick} {kick_at+30p} {3m*kick} {kick_at+40p} 0)
ikick_an a_n 0 pwl(0 0 {kick_at} 0 {kick_at+10p} {3m*kick} {kick_at+30p} {3m*kick} {kick_at+40p} 0)
ikick_bp b_p 0 pwl(0 0 {kick_at} 0 {kick_at+10p} {0.5m*kick*(2*high-1)} {kick_at+30p} {0.5m*kick*(2*high-1)} {kick_at+40p} 0)
ikick_bn 0 b_n pwl(0 0 {kick_at} 0 {kick_at+10p} {0.5m*kick*(2*high-1)} {kick_at+30p} {0.5m*kick*(2*high-1)} {kick_at+40p} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@runs@
.endc
.end
