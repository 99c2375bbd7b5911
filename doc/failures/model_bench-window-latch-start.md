# Model bench: lock window read while its power-up state was still held

The model bench finds the lock window's edges by bisection of a standing REF to DIV offset, and first read out_of_window from 13.5 ns. Once the reference source was made to start at mid-supply (so that the reference buffer's coupling capacitor starts near its settled charge and the pin offset no longer drifts by 15 ps from one cycle to the next), clk_ctl took the other phase, and the latch that the first PFD cycle sets at power-up was cleared only at 15.2 ns. The zero-offset run then read the window as raised. The bench now reads the window from 16 ns, after the first clear that either clk_ctl phase gives, and runs to 24.5 ns so that one reference edge falls inside. A zero-offset run that still reads raised stops the bench.
