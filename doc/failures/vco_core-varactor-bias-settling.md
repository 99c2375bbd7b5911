# vco_core: varactor gates slow to settle after enable

The tuning varactors' gates are AC coupled to the tank and biased through res_high_po_0p35 resistors. The first version had L = 40 um, about 42 kohm, against about 0.7 pF on each gate. At enable the tank's DC level falls from vdd to about 1.1 V, which pushes every gate down through its coupling capacitor, and the carrier then drifted by several percent while the gates recovered. The start-up bench measured 50 to 80 ns after enable and read both bands 4% above what the whole loop later found with the oscillator on from its operating point, and the bank centre had been set from those figures.

The bias resistors were cut to L = 14 um, about 15 kohm (from the reference ladder's operating point at tt), which gives a gate time constant near 10 ns. The band centre is set from runs of the whole loop with the oscillator settled, and the bank was widened by a fifth so that both bands are covered over the corners. Most of the drift turned out to come from the references themselves, which the gates dragged down at enable (see the note "vco_core: enable from rest drags the varactor references down").
