# cml_div23: count at ff and the converter against drawn wiring

The count bench of the drawn cell (div_buffer at 2.3 and 5.5 GHz, a tspc_div23 as load, both ratios) found two misses before the layout was finished.

- Set to 3 at 2.3 GHz, the schematic counted 2 at ff_m40c_1v89 (24 errors). The 14 um force device and its 14 um p switch in series barely outweigh the 6 um T data pair there, and the tie resolved the wrong way. 18 and 20 um both pass at the three corners on the schematic, and the drawn cell has MFA and MSA at 20 um in two fingers.
- At ss_125c_1v71, with ratio 2 at 5.5 GHz, the first converter stage stopped toggling out once ka, kb and out carried their drawn wiring (3 to 7 fF each). Taking only those nets' capacitance out of the extracted netlist restored it. The drawn cell has MK1 and MK2 at 9 and 4.5 um, 1.5 times the old sizes, which keeps the stage's trip point.

With both changes the extracted cell counts with no error at the three corners, and the schematic passes div_toggle, div_ratio (N = 32, 31, 16), div_offset and div_silent (tt and ss). The margin left is modest: at ss, ratio 2 at 5.5 GHz, out falls only to 0.66 V against the 0.855 V threshold with mirrored latches, and to 0.785 V with the common-centroid latches that were drawn in the end (doc/layout.md). Doubling the first stage gave about 0.42 V in an edited netlist, but it was not drawn.

The resized schematic then gave the whole-loop decks no operating point at ff_m40c_1v89 (doc/failures/ff-operating-point-after-divider-resize.md), so cells/cml_div23.sch keeps 14 um and 6/3 um, the layout script draws the resized cell, and its configuration waits in layout/cml_div23.toml until the loop's operating point is solved.
