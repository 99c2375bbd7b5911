# Model testbenches: reset without a falling edge

The first cold start declared `logic rst_n = 0`. Icarus sets such a variable before the always blocks start, so the controller's asynchronous resets never saw a falling edge. The reset synchronisers were then clocked high without the state register ever being reset, the state stayed unknown, and lock went from x to 1 at 1 us, which the ratio assertion reported as 0 LO edges in a reference cycle of lock.

The testbenches now start rst_n high and pull it low at 1 ps, so every asynchronous reset sees an edge. doc/model.md asks the same of anyone who runs the model.
