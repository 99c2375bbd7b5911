# lock and cycles benches: core operating point with its tail off

With the oscillator enabled at the operating point, the core has a second DC solution: the tail bias at 0.35 V instead of 0.82 V, the varactor references at 0.37 V instead of 1.26 and 1.57 V, and both tanks at 1.74 V instead of 1.07 V. The kick then dies away and the divider never toggles. gmin stepping reached it at tt_27c_1v80 with vi set to 0.986 V at the start gate, while 0.94 V gave the biased solution, so the cycles twin stopped with "fewer than three fb edges".

The fragment now gives `.nodeset` guesses for the tail bias, the two varactor references and the four tank nodes (0.82, 1.24, 1.54 and 1.07 V, near the biased solution at all three corners). The operating point then lands on the biased core for vi from 0.6 to 1.25 V at tt. Every run also checks the tank at t = 0 and stops with its own message when it sits above 0.8 vdd.
