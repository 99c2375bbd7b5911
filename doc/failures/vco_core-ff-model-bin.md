# vco_core: bank switch outside the ff model's valid bin

The tank bench failed at ff_m40c_1v89 with "Pclm is not positive" in BSIM4 parameter checking for the B-side MSB bank switch. It was nfet_01v8 at L = 0.15 um and W = 6 um, and the kit's bin for W from 5 to 7 um at that length gives a negative Pclm at -40 C. The same device is valid at tt and ss.

The switch was widened to 8 um in two fingers. Widths from 5 to 7 um at L = 0.15 um are avoided in every cell of the oscillator.
