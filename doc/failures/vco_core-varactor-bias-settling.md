# vco_core: varactor gates slow to settle after enable

The tuning varactors' gates are AC coupled to the tank and biased through resistors. With 230 kohm and about 0.7 pF on each gate the time constant was over 150 ns. At enable the tank's DC level falls from vdd to about 1.1 V, which pushes every gate down through its coupling capacitor, and the carrier then drifted by several percent while the gates recovered. The start-up bench measured 50 to 80 ns after enable and read both bands 4% above what the whole loop later found with the oscillator on from its operating point, and the bank centre had been set from those figures.

The bias resistors are now 80 kohm (about 50 ns). The band centre is set from runs of the whole loop with the oscillator settled, and the bank was widened by a fifth so that both bands are covered over the corners.
