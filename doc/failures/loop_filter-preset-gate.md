# loop_filter: weak preset gate near 0.9 V

The first preset gate used pfet_01v8 (W = 4 um) and nfet_01v8 (W = 2 um). Near 0.9 V the PMOS is off (|VT| is about 1 V) and the NMOS has little overdrive, so vi had only reached 0.82 V 300 ns after start-up at tt. The gate is now pfet_01v8_lvt (W = 40 um, L = 0.35 um) with nfet_01v8 (W = 20 um). Note that a 20 pF preset still loads vcm, whose source resistance is about 3 kohm, so vi settles with a time constant of about 120 ns at ss_125c_1v71.
