# Operating point at ff after the divider resize

The first check run with the drawn divider cells (commit d2bb9c6) never finished its lock run at ff_m40c_1v89, and the settle bench's first oscillator fit there ran past the bench's 12 minutes. In both decks ngspice's dynamic and true gmin stepping and its source stepping failed, and the transient operating point that it falls back to did not finish (31 CPU-minutes in the lock run).

The cause is the resized cml_div23 (swallow pair at 20 um, first converter stage at 9 over 4.5 um), not the extraction. The settle deck's operating point at ff with both cells from their schematics hangs the same way, and with the old cml_div23 schematic (commit c38faf6) source stepping converges in 3.6 s. The CML latches and TSPC flops make the DC solution multi-stable, so which stepping path converges is a matter of luck.

Classic gmin stepping with 100 steps and source stepping with 100 steps (`gminsteps=100 srcsteps=100`) gave the operating point in 4 s in the settle deck and 13 s in the lock deck's first transient, where the default options hung (runs by hand on copies of the decks of that check run).

The same options in every simulation then moved the operating point at tt_27c_1v80 to a solution with the core's tail bias 0.51 V off ibias, so the lock and cycles runs stopped with no operating point with the core biased (check run of commit 9a37c37, stopped). The options were taken out again, the schematic kept its old sizes, and the loop benches went back to the schematic divider cells (commit e4147e0). The next attempt needs an operating point that does not depend on the stepping path, for example a nodeset on the latch outputs from the deck, or a converter sizing that keeps source stepping converging.
