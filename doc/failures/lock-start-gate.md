# lock and cycles benches: vi start gate too slow

The first vi start gate was a copy of the filter's preset gate (nfet_01v8 20/0.15 beside pfet_01v8_lvt 40/0.35), held on for 6 ns after each level change. Above about 0.9 V the NMOS barely conducts because of its body effect, so the PMOS alone charged C_I with a time constant of several ns. In the lock run at tt_27c_1v80 the first vi reading sat at 1.0914 V against a level of 1.1035 V, and vi started at 0.9061 V against 0.8925 V, so the start was 46 mV below the lock value instead of 60 mV.

The PMOS is now three times wider, the gate holds the start level for 16 ns and opens over 3 ns, which sends most of its channel charge back to the bench level. At ss_125c_1v71 the first reading then sat 0.7 mV below its level and the start 2.8 mV above it. The scripts use the measured vi in every case.
