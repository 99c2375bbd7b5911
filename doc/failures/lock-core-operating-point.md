# lock and cycles benches: operating point that leaves the core unbiased

With the oscillator enabled at the operating point, some start values of vi gave a state with the core's tail bias far below ibias (bias_f 0.35 V at tt_27c_1v80 and 0.28 V at ss_125c_1v71, against 0.82 V), the varactor references near 0.3 V instead of 1.26 and 1.57 V, and both tanks near vdd. bias_f hangs on ibias through a 4 Mohm resistor with 2.5 pF, so this is no DC solution: it is what ngspice keeps when gmin and source stepping fail and its transient fallback stops long before that node settles. The kick then dies away and the divider never toggles. At tt it came with vi set to 0.986 V at the start gate, while 0.94 V gave the biased core, so the first cycles twin stopped with "fewer than three fb edges".

`.nodeset` guesses for the tail bias, the varactor references and the tank nodes did not hold it: with them the solve still failed at vi 0.9872 V at tt, and at the ss table point (code 1, vi 1.06 V), which had solved without them. Source stepping alone (`gminsteps=0`) failed at vi 0.92 V at ss. Which vi fails changes by the millivolt.

The benches now solve every operating point at the corner's table code and vi, which the calibration run shows to solve, and stop at 50 ps to check that the tank is below 0.8 vdd and the tail bias within 20 mV of ibias. A run that misses is solved again with the gate level moved by +3, -3 and +6 mV, and stops with its own message after four tries. A run that reuses a calibration moves to its own code and vi 0.15 ns into the transient, before the kick.
