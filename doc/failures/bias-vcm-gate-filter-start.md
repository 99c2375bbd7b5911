# bias: vcm gate filter start-up

An RC of 200 kohm and 8.8 pF between p1 and the gate of MV1 removes the core's noise from vcm. While en is low the capacitor sits near vdd, and at enable it must be taken down to the p1 level (0.54 V) without loading p1 or n1. Two schemes failed bias_start at ss_125c_1v71 before the one in the cell.

- MV1 always on the capacitor, charged during a 250 ns hold by a replica of 16 units of MP2 on 16 units of MN1 (400 uA). The replica's NMOS sat near triode, so the capacitor ended 250 mV above p1 and vcm read 0.54 V at 1 us. Its gate area on n1 also slowed every output to 197 ns.
- MV1 on p1 during the hold and on the capacitor afterwards, with a 4-unit replica on n1. The capacitor was tied to p1 through R3 from the start and pushed current into p1, and the core oscillated (p1 between 0.75 and 1.0 V) with the outputs at 2.2 uA at 1 us. A PMOS switch alone was also tried at the gate. With its body at vdd it is nearly off at the p1 level and added 27.6 pA/rtHz into vp at 100 kHz at tt.

The fix keeps R3 off p1 until the coarse charge ends, charges the capacitor first from a diode on a resistor and then from a replica fed from p1, and uses transmission gates for every switch.
