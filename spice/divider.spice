.subckt divider in_p in_n fb p0 p1 p2 p3 p4 ext ib_buf ib_cml vdd vss
xcore in_p in_n fb p0 p1 p2 p3 p4 ext ib_buf ib_cml vdd vdd vdd vss divider_core
.ends divider

* SPLIT SUPPLIES
* Benches instantiate divider_core directly to measure each cell group's current.
.subckt divider_core in_p in_n fb p0 p1 p2 p3 p4 ext ib_buf ib_cml vdd_buf vdd_cml vdd_tspc vss
xbuf in_p in_n ck_p ck_n ib_buf vdd_buf vss div_buffer
xcell0 ck_p ck_n mod1 fb p0 clk1 ib_cml vdd_cml vss cml_div23
xcell1 clk1 mod2 mod1 p1 clk2 vss vdd_tspc vss tspc_div23
xcell2 clk2 mod3 mod2 p2 clk3 vss vdd_tspc vss tspc_div23
xcell3 clk3 mod4 mod3 p3 clk4 ext vdd_tspc vss tspc_div23
xcell4 clk4 vdd_tspc mod4 p4 clk5 vss vdd_tspc vss tspc_div23

* wire estimates
cwck_p ck_p vss 5f
cwck_n ck_n vss 5f
cwclk1 clk1 vss 4f
cwclk2 clk2 vss 3f
cwclk3 clk3 vss 3f
cwclk4 clk4 vss 3f
cwclk5 clk5 vss 1f
cwmod1 mod1 vss 4f
cwmod2 mod2 vss 3f
cwmod3 mod3 vss 3f
cwmod4 mod4 vss 3f
.ends divider_core
