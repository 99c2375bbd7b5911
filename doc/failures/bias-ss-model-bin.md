# bias: start-up device in a bad model bin at ss

The start-up pull-up MS2 was pfet_01v8 at W = 0.42 um and L = 20 um. That size falls in the kit's bin for W 0.42 to 0.55 um and L 8 to 20 um, whose Pclm goes negative at ss_125c_1v71. A plain operating point of the whole loop stopped with a BSIM4 parameter error there, and inside the lock and cycles benches ngspice fell back to a transient operating point that did not finish in 25 minutes in the low mode.

MS2 is now 0.6 um wide, in the next bin. The operating point of the whole loop then converges by source stepping in seconds at ss_125c_1v71.
