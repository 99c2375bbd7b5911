# Ratio assertion: a late reference edge read as a slip

The out_of_window case moves one reference edge 300 ps late while locked. The ratio assertion counted LO edges against reference edges from the first edge in lock, and it first restarted its count at the late edge. The next reference edge came 300 ps early against that start, and the assertion reported 30 LO edges in one cycle with N = 32, although the oscillator had not slipped.

A phase error outside the window now stops the count until lock rises again. Lock must fall within three clk_ctl periods of such an error, and the window assertion checks that instead.
