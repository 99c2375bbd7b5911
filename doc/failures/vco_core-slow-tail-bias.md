# vco_core: slow start from the tail mirror

With tails of 0.5 um length the coupling tails alone had about 3 pF of gate capacitance. The 25 uA reference took about 100 ns to charge it, so the core started late and weak, and a 40 ns start-up run still showed the unwanted mode at -21 dBc at code 7.

The tails and their input diode are now 0.25 um long at the same W/L. The core reaches full swing within 20 ns of enable, and the same case reads below -80 dBc.
