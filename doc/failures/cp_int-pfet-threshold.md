# cp_int, cp_prop: pfet_01v8 threshold too high for the headroom

A pfet_01v8 diode (W = 5 um, L = 0.5 um) needs |VGS| = 1.06 V at 5 uA at tt, against 0.52 V for pfet_01v8_lvt. With the nominal device the replica amplifier had to pull the source gate to 0.67 V, below its own tail node, so at vi = 1.3 V the replica node ran to 1.56 V and the up current was 24% high. The same device as a switch was 2 kohm at W = 2 um. Sources, switches and the amplifier loads in both pumps are now pfet_01v8_lvt (L at least 0.35 um), and the replica node stays within 2 mV of vi from 0.5 to 1.3 V.
