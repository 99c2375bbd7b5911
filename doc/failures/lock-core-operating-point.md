# lock and cycles benches: core operating point with its tail off

With the oscillator enabled at the operating point, the core has a second DC solution: the tail bias at 0.35 V instead of 0.82 V, the varactor references at 0.37 V instead of 1.26 and 1.57 V, and both tanks at 1.74 V instead of 1.07 V. The kick then dies away and the divider never toggles. At tt_27c_1v80 gmin stepping reached it with vi set to 0.986 V at the start gate, while 0.94 V gave the biased solution, so the first cycles twin stopped with "fewer than three fb edges".

`.nodeset` guesses for the tail bias, the varactor references and the tank nodes (0.82, 1.24, 1.54 and 1.07 V, near the biased solution at all three corners) did not hold it: with them, gmin stepping still reached the collapsed core at vi 0.9872 V at tt, and source stepping (`gminsteps=0`) at vi 0.92 V at ss_125c_1v71, while both found the biased core at every other vi tried. The solution depends on the start vi by a millivolt.

The benches now solve every operating point at the corner's table code and vi, and a run that reuses a calibration moves to its own code and vi 0.15 ns into the transient, before the kick. The calibration run at the same point shows that it solves to the biased core. The guesses stay, and every run checks the tank at t = 0 and stops with its own message when it sits above 0.8 vdd.
