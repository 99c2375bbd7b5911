# cml_div23: CML-to-CMOS converter stuck near mid-rail

The first converter was an NMOS pair on the slave latch outputs with a PMOS mirror and an NMOS mirror making a push-pull output. The diode node of the NMOS mirror only discharged through its own diode once its PMOS turned off, so the output pull-down never turned off and the output sat between 0.8 and 0.9 V. A cross-coupled NMOS load in its place did not help either. The NMOS pair's drains cannot fall below its common source, about 1.0 V with the gates at the CML high level, so the PMOS stage after it saw at most 0.7 V of gate drive, which is too weak at ss_125c_1v71.

The converter is now a 72 fF MIM capacitor from tp into an inverter that is self-biased through 28 kohm, followed by two inverters. Because an AC-coupled stage cannot carry the 1/N duty pulse of the M latch, mod_out is a TSPC flop that samples mod_in on the rising edge of out. The coupling corner is near 80 MHz, so the converter needs a few nanoseconds after power-up to reach its bias point.
