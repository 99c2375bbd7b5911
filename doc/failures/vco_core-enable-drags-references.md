# vco_core: enable from rest drags the varactor references down

With the oscillator off the PMOS pair carries no current and the tank rests at vdd. When en rises, the tank falls to about 1.1 V within 25 ns. Every tuning varactor's gate follows it through its coupling capacitor, and the gate resistors then draw the charge back from var_g1 and var_g2. That is about 1.9 pC for each reference (2.7 pF of coupling capacitors against a 0.7 V step), while each reference had 0.8 pF of decoupling and one 21 uA ladder behind it. The ladder's mirror also hung on bias_n, so with en low the references were not powered at all. In a whole-loop run enabled at t = 0, var_g1 read -0.33 V at 55 ns instead of 1.26 V, and vi no longer tuned the oscillator (4.7605 and 4.7608 GHz at vi 0.8 and 1.0 V). In a 500 ns run of the start-up deck (high mode, code 0, tt_27c_1v80) the references were still about 0.4 V low at the end, and the carrier was 4% above its settled frequency.

Two changes fix it:

- The ladder's mirror and the vi_shift follower's sink take their gate from ibias instead of bias_n. The references are up whenever the bias is on, whatever en does.
- The ladder is built as 16 parallel slices of the old one (diode, both resistors and the PMOS source scaled together, 333 uA in all). The DC values of var_g1 and var_g2 are unchanged at every corner, and the references are about 16 times stiffer against the gates' charge.

After the change the carrier stayed within 0.3% of its settled frequency from 74 to 101 ns after enable, over both modes, codes 0 and 7 and the three corners, in the start-up bench that read the settling then. The enable bench (benches/enable.sp) now holds it, at code 4 as the controller enables the core: 72.5 to 104.7 ns over both modes and the three corners, and 127.8 and 177.6 ns at the ss, -40 C, 1.71 V crossing, against the 250 ns limit (development runs of commit 581a76a, doc/vco.md, section Enable). The ladder adds about 0.6 mW while the bias is on.
