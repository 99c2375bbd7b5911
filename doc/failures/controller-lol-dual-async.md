# controller: lol flop with both an asynchronous reset and set

lol was first a single flop with the power-on reset as asynchronous reset and the watchdog's ref_lost as asynchronous set, so that it could be set with clk_ctl stopped. Yosys's read_slang refuses such a flop ("multiple asynchronous loads unsupported"), so the RTL did not synthesise.

lol is now the OR of a clk_ctl flop (lol_flag) and ref_lost. The clk_ctl domain sets lol_flag as soon as it sees ref_lost through its synchroniser, and the watchdog releases ref_lost only after that acknowledge has come back, so the OR never drops between the two. The STATUS register reads lol_flag, which is the value the register port can clear.

A second try used one asynchronous load for both (lol loads ref_lost whenever the reset or ref_lost is active). read_slang accepts that, but dfflibmap has no sky130_fd_sc_hd cell for a flop with an asynchronous load and left it unmapped, so the OR stays.
