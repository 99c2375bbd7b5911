# cp_prop: slow turn-on from a gate pulled to vdd

The first cp_prop disabled its sources by pulling the shared PMOS gate to vdd. At en high that gate (4.3 pF of source gates) came back on the 25 uA reference alone, so for about 90 ns the down current won. vp was pulled low and, through R, vcm dipped by 13 mV while the preset still held vi to it. The gates now stay biased and en switches the common source of the PMOS sources (pfet_01v8_lvt, W = 200 um) and of the NMOS sinks (W = 40 um). Scaled copies of those switches sit in series with the reference diodes. The dip is now 4 mV.
