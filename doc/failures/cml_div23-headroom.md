# cml_div23: clock switches in triode at ss_125c_1v71

The first latch had a 300 uA tail, 4 um clock and data devices and a div_buffer output common mode of about 1.28 V. At ss_125c_1v71 the tail node sat at 0.36 V and the data pair's common source at 0.67 V, so the clock switches had about 0.3 V across them with 0.5 V of overdrive. Both clock devices conducted in triode, the clock no longer steered the tail current, and the latches did not switch even at 3 GHz.

We lowered the div_buffer output common mode to about 1.1 V with a shared 350 ohm load resistor, widened the clock devices to 8 um and the data devices to 6 um (lvt), and raised the tail to 400 uA with a 1.1 kohm load. The clock switches now stay saturated at ss_125c_1v71 and the cell divides by 3 and by 2 at 6 GHz there (div_toggle).
