# Model bench: low-mode frequency read before the swing had settled

The first tuning runs read both modes in the same two windows, 14 to 23 ns and 23 to 32 ns after the kick. In the high mode the two readings agreed within 140 ppm, but in the low mode they differed by up to 302 ppm (code 0, vi 1.3 V, tt_27c_1v80), and a reading taken 9 ns earlier was 1250 ppm away. The low mode's swing settles with a time constant near 6 ns, about twice the high mode's, and the frequency follows the swing. The low-mode windows now sit at 20 to 30 ns and 30 to 40 ns. The high mode moved to 12 to 20 ns and 20 to 28 ns, which agreed within 140 ppm and read within 32 ppm of the 23 to 32 ns window.
