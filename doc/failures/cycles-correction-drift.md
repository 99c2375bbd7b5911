# cycles bench: correction read through the start's own drift

The cycles bench read the correction rows as the share of a 50 ps start error removed in ten reference cycles. Its vi calibration (62 ns runs and one secant step) left a frequency error of a few MHz, and at 4.80 GHz each MHz moves DIV by about 1.4 ps a reference cycle, which is as much as the loop corrects in ten cycles. The last full run before the fix read -13.2% at tt_27c_1v80, -109% at ss_125c_1v71 and +76.4% at ff_m40c_1v89 in the high mode, so neither the size nor the sign of the figure belonged to the loop.

Each mode now starts 200 ps late and has a twin run from the same start with the pumps left off. The twin's change over the ten cycles is the drift that the start carries, and the correction is what the pumped run gained on the twin, as a share of the first error. A loop that pushes the wrong way reads negative whatever the drift.
