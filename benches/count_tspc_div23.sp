count_tspc_div23: tspc_div23 clocked at 0.7 and 2.75 GHz through CMOS inverters, set to 2 and to 3
.option num_threads=1 method=trap
.param fin=700meg ratio3=1

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK DRIVER, SIZED AS THE CML_DIV23 OUTPUT INVERTERS
vsrc src 0 pulse(0 {vdd} 0 {0.1/fin} {0.1/fin} {0.4/fin} {1/fin})
xdp1 ka src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn1 ka src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdp2 clk ka vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn2 clk ka 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CELL UNDER TEST
* mod_in is held high as for the last cell of the chain, so p alone sets the ratio.
vp p 0 {ratio3*vdd}
xdut clk vdd mod_out p out 0 vdd 0 tspc_div23
cwclk clk 0 4f
cwmod mod_out 0 3f
cwout out 0 3f

* NEXT CELL, DRAWN AS THE ONE UNDER TEST
xnext out vdd next_mod vdd next_out 0 vdd 0 tspc_div23

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 0.7 GHZ, 64 INPUT CYCLES
alterparam fin=700meg
alterparam ratio3=0
reset
tran 25p 91.5n 0 25p
wrdata count_r2_0700mhz.txt clk out
alterparam ratio3=1
reset
tran 25p 91.5n 0 25p
wrdata count_r3_0700mhz.txt clk out

* 2.75 GHZ, 64 INPUT CYCLES
alterparam fin=2750meg
alterparam ratio3=0
reset
tran 7p 23.3n 0 7p
wrdata count_r2_2750mhz.txt clk out
alterparam ratio3=1
reset
tran 7p 23.3n 0 7p
wrdata count_r3_2750mhz.txt clk out
.endc
.end
