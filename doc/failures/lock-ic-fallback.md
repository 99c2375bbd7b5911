# lock and cycles benches: a start vi set by .ic was silently dropped

The first loop's benches set vi for each calibration run with `.ic v(xsynth.vi)`, with the pumps off and the filter's preset open, so vi floated at DC. At ff_m40c_1v89 the operating point with vi at 1.0 V did not converge (gmin and source stepping both failed), ngspice fell back to a transient operating point that drops the `.ic`, and the run started with vi at 0.493 V. The calibration then put vi_lock at 1.32 V, the lock run started 376 MHz above the channel and never locked (328 ps at 1.06 us). The cycles bench lost its `.ic` the same way in the low mode at ff. Nothing in either bench noticed.

vi is now held by the bench's start gate from the operating point, so the operating point is an ordinary DC solution with vi at the gate's level. Every run checks vi against its set value at t = 0 and over every reading window, the start reading included, and fails with its own message when it is more than 5 mV away.
