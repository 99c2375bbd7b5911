# cml_div23: common-centroid latches starve the converter

Each latch's data and regeneration pairs were drawn as common-centroid groups (commit d0364f6): every pair device split into two half-width fingers, MD2 MD1 MD1 MD2 beside the first clock device and MR2 MR1 MR1 MR2 beside the second. A first try with the fingers spread over the whole latch, one column from each, added 5 to 10 fF to every latch output, and the extracted cell gave no output period at ss_125c_1v71 and 5.5 GHz. Groups of four with a shared via per facing stripe added 0.7 to 2.9 fF per output (cml_div23.wiring_fF 304.3 against 294.5 fF) and passed DRC, LVS and the count bench at the three corners.

The cost shows in the converter. At ss, set to 2 at 5.5 GHz, out fell only to 0.785 V against the 0.855 V threshold, where the mirrored latches reach 0.658 V. With the same split devices and the mirrored layout's wiring capacitors out reached 0.676 V, so the loss is the wiring, not the fingers. In the model bench at ss the whole divider, driven at 1.05 times the band search's highest frequency (5.07 GHz) with the tank's own swing, gave no fb edge: cml_div23's out swung only from 0.28 to 1.75 V and the extracted tspc_div23 chain behind it did not count (`make model-fit` at commit e4d5f5b).

The mirrored single-finger latches are kept. A common-centroid layout needs a stronger first converter stage (in an edited netlist, doubling it took out down to about 0.42 V), which changes the schematic and is not done yet.
