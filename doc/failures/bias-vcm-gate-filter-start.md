# bias: vcm gate filter start-up

An RC of 200 kohm and 8.8 pF between p1 and the gate of MV1 removes the core's noise from vcm (14.9 to 1.95 pA/rtHz into vp at 1 MHz, noise_vcm at tt on a scratch netlist). While en is low the gate sits at vdd, and the capacitor must be taken down to the p1 level at enable without loading p1.

- A replica (16 units of MP2 on 16 units of MN1, 400 uA) charged the capacitor during a 250 ns hold, with MV1 always on the capacitor. At ss_125c_1v71 the replica's NMOS sat near triode (n1 at 0.92 V, its drain near p1 at 0.56 V), so the capacitor ended 250 mV above p1 and vcm read 0.54 V at 1 us. The replica's gate area on n1 also slowed every output to 197 ns.
- MV1 on p1 through a switch during the hold and on the capacitor afterwards, with a 4-unit replica. A PMOS switch alone is nearly off at the p1 level with its body at vdd and adds the noise of a very large resistor (27.6 pA/rtHz at 100 kHz from that switch at tt). With transmission gates the core oscillated at ss_125c_1v71 (p1 between 0.75 and 1.0 V) and the outputs fell to 2.2 uA at 1 us.

The cell was returned to its committed state. A working version needs the capacitor charged from a source that neither loads n1 or p1 nor sets the final level, for example a trim through R3 after a bulk charge, and its hold must end before the controller leaves BIAS.
