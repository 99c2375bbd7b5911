# vco_core: enable from rest drags the varactor references down

With the oscillator off the PMOS pair carries no current and the tank rests at vdd. When en rises, the tank falls to about 1.1 V within a few nanoseconds. Every tuning varactor's gate follows it through its coupling capacitor, and the gate resistors pull var_g1 and var_g2 down with them, because the references' own decoupling (0.8 pF each) is small against the twelve coupling capacitors. In a whole-loop run enabled at t = 0, var_g1 read -0.33 V at 55 ns instead of 1.28 V, and vi no longer tuned the oscillator (4.7605 and 4.7608 GHz at vi 0.8 and 1.0 V). The references are charged by one 25 uA mirror, so they take several hundred nanoseconds to recover.

The lock and cycles benches now start with the oscillator on from its operating point. The circuit fault stands open: the controller's START state (0.3 us) needs the references settled before the band search counts. The fix is to keep the references powered whenever the bias is on and to make them stiff against the tank step, or to hold the tank near its running level while the core is off. It is listed in signoff/pending.
