# settle bench: phase step taken at the pump enable

The first settling run enabled the pumps just before the first compared REF edge, with DIV 300 ps late. cp_prop does not deliver its charge cleanly for several cycles after its enable: with DIV on REF, the first four UP edges after the enable move vp by -13, -31, -28 and -19 mV, where a few mV are expected in lock, and the phase error runs to +68 ps (high mode) and +52 ps (low mode) before the loop recovers (tt_27c_1v80, the current settle run before its step). A step taken at the enable therefore measured the enable transient together with the loop, and the model, which starts with its pumps on, could not be compared with it.

The pumps are now enabled 2 ns into the run, after the first REF and DIV edges have reset the PFD, with DIV on REF. The step is applied 16 reference cycles later, when the error is back within 7 to 36 ps over the three corners.

The enable transient itself remains in cp_prop. The controller's lock wait after CLOSE must cover it.

The settle bench now waits 32 cycles after the enable before its first step, which is 20 ps, and stops with an error if the loop is then more than 2 ps from the static error of its transfer run.
