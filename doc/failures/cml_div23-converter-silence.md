# cml_div23: stronger converter toggles on a silent tank

To pass the slow and cold crossing, the self-biased converter stage and the stage after it were doubled in width. At tt_27c_1v80, div_silent then counted 1 fb edge with the tank silent and 12 edges with 5 mV of residual signal, where the original sizing counted none. With the CML latches at rest the self-biased inverter sits at its own trip point, so the converter amplifies whatever small ripple reaches tp, and the wider stages had enough gain to clock the TSPC chain.

The converter is back at 1.5 um and 0.75 um, which counts no edge in either case at all three corners. A converter that rests at a defined level (a DC-coupled stage, or a self-bias point moved away from the trip point) is needed before the slow and cold crossing can be fixed, and that work is open.

The converter now rests with out at vdd instead of at its trip point (cml_div23-converter-rest.md), which let the first stage grow to 6 um over 3 um without edges on a silent tank.
