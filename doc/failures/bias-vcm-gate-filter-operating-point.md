# bias: vcm gate filter leaves the whole loop without an operating point at ff

The low-pass on the gate of MV1 (200 kohm and 8.8 pF, with a two-step precharge of the capacitor through transmission gates during a hold of about 320 ns) met its own benches. bias_start, cp_pulse and the model bench at tt held, and the filter share of the high-mode jitter fell from 66% to 6% (doc/noise.md).

In the check run of commit b2ca733 (`.ci/run` on a clean clone), the lock and cycles benches at ff_m40c_1v89 stopped with "no operating point with the core biased in four tries". Both decks start from the operating point of the whole transistor loop, and the added hold switches and the replica give the DC solution more states to choose from at the fast, cold corner. The same decks had converged at ff with the earlier bias cell, and the bias cell was the only cell that differed.

The filter was taken out of cells/bias.sch again. Before it returns, the lock and cycles decks must find their operating point with it at every corner, for example by holding the filter node with an initial condition in those decks or by a precharge that has one DC solution.
