# pfd: reset overlap of 370 ps

The first PFD took the reset AND from the buffered outputs (a NAND and three inverters) and drove the true output from the dynamic node through a transmission gate. At tt_27c_1v80 the reset overlap was 372 ps and the clock-to-UP delay 187 ps, because the dynamic node drove the gate, two inverters and the NAND. The reset is now a NOR of the two dynamic nodes, which drives the arm discharge directly, and the outputs are buffered from the dynamic node by a single small inverter per path. With the arm discharge and restore devices widened, the overlap is 101 ps at tt.
