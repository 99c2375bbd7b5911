# cp_prop: proportional gain followed the bias cell and the resistor corner

cp_prop took its 25 uA reference from the beta multiplier, so Ip followed that cell (15 to 41 uA at the crossings) while the loop filter's R followed the resistor corner. With an ideal 25 uA bias, Ip R at trim 10 was 2.70 V at ff_m40c_1v89, 3.17 V at tt_27c_1v80 and 3.76 V at ss_125c_1v71 (cp_current). With the measured Kvp of about 200 MHz/V in the high mode, model/loop.py gave 4.7 to 5.2 MHz at tt and about 6.1 MHz with the ss filter values, against the 2 to 6 MHz row.

The reference current is now made inside cp_prop. An amplifier (lvt NMOS pair, 10 uA tail from ibias) forces 5/9 of vdd across four series copies of the filter resistor (res_high_po_1p41, L = 42.22 um), and a matched, degenerated PMOS copy feeds the old NMOS reference diode. Ip R then follows vdd alone: 3.06, 3.23 and 3.42 V at ss, tt and ff (cp_current, trim 10). The trim now serves the mode, with 2'b00 in the high mode and 2'b11 in the low mode.

The first amplifier had a 2 pF compensation capacitor on its output and a 5 uA tail. It slewed from the rail for 320 ns after ibias came up at tt. It now has 1.2 pF and 10 uA, and keeps a loop phase margin of at least 60 degrees for ibias from 15 to 41 uA at the three corners and the two temperature crossings (.ac loop gain, broken at the amplifier input). Note that the 5/9 vdd divider has a foot switch that opens without ibias, so vref starts from vdd and settles through 44 kohm and its 1.8 pF filter. vr is within 1% of its final value 0.32 us after ibias at tt and 0.35 us at ss, -40 C, 1.71 V with 15 uA, inside the controller's 1 us BIAS state, and the pumps stay disabled until CLOSE.
