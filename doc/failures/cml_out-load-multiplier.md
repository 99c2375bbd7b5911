# cml_out: load resistor multiplier ignored

The first cml_out had one res_high_po_5p73 per side with mult=2, meant as about 140 ohm. The output common mode came out 0.46 V below vdd at 3.2 mA, which is the resistance of a single device. In the combined models the resistor subcircuit uses mult only in its mismatch term, and the m= on the instance did not scale it either. Each load is now two instances in parallel, and the tt run gives the expected 1.51 V output common mode at 3.5 mA.
