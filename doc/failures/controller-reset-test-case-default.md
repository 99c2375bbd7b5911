# controller: reset test passed a flop without reset

With the reset of rdata removed in a scratch copy, the first reset test still reported no unknown output for rdata. It checked outputs only after the clocks had run for 100 ns in reset, and the read multiplexer is a case statement whose default arm gives 0 for an unknown address, so the flop had already loaded a known 0 in simulation. Silicon would load whatever the undefined address selects.

The test now checks every output once before the first clock edge as well. A flop without an asynchronous reset is still unknown then. The same scratch copy, with the resets of band and rdata removed, now reports 11 unknown outputs.
