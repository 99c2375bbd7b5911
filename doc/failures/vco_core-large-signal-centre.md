# vco_core: band centre set from the small-signal tank

The bank and fixed capacitance were first centred on the tank bench's small-signal mode frequencies. In oscillation both modes ran 4 to 7% away from them: the tank's DC level moves with the swing, and the varactors and device capacitances are averaged over it. Early start-up transients that had not settled also read high.

The centre is now set from the start-up bench after 50 ns, where the swing has settled. The fixed MIM on tank A went from 0.44 pF back to 0.30 pF and on tank B from 35 fF to 12 fF. That centre was later found to be 4% high as well, for the reason in the note "vco_core: varactor gates slow to settle after enable".
