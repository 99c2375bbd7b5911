* Oscillator at its operating point: control-node noise and the passive tank
.option num_threads=1
.option sparse
.include @header@
.include @netlist@
.include @root@/spice/coils.spice
.include @root@/spice/vco.spice
.include @root@/spice/divider.spice
.param high=@high@ b0=@b0@ b1=@b1@ b2=@b2@ core_on=1 port_a=0 port_b=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vvco_en vco_en 0 {vdd*core_on}
vmode mode 0 {vdd*high}
vext ext 0 {vdd*(1-high)}
vband0 band0 0 {vdd*b0}
vband1 band1 0 {vdd*b1}
vband2 band2 0 {vdd*b2}
vprog prog 0 0

* vp and vi are held here because their noise belongs to the loop filter and pumps.
vprop vp 0 @vp@
vtune vi 0 @vi@
vac acin 0 dc 0 ac 1
racin acin 0 1k

* BIAS
xbias en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd 0 bias
xload_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR AND LOADS
xvco a_p a_n b_p b_n vp vi band0 band1 band2 mode vco_en ib_vco vdd 0 vco
xout a_p a_n lo_p lo_n ib_out vdd 0 cml_out
cmixer_p lo_p 0 150f
cmixer_n lo_n 0 150f
xdiv a_p a_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire_fb fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2

* DIFFERENTIAL PORTS OF TANKS A AND B
iport_a a_n a_p dc 0 ac {port_a}
iport_b b_n b_p dc 0 ac {port_b}

* FREQUENCY READOUT
* Behavioural sources are noiseless in ngspice, so these only weigh the node
* voltages by their frequency sensitivity (1 V per MHz).
@readouts@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
@noise_runs@
alterparam core_on=0
alterparam port_a=1
reset
ac lin 1 @f0@ @f0@
wrdata tank_port_a.txt v(a_p,a_n) v(b_p,b_n)
alterparam port_a=0
alterparam port_b=1
reset
ac lin 1 @f0@ @f0@
wrdata tank_port_b.txt v(a_p,a_n) v(b_p,b_n)
quit
.endc
.end
