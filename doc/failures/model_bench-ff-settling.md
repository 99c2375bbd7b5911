# Model bench: tuning readings still moving at ff_m40c_1v89

With the windows that hold at tt_27c_1v80 and ss_125c_1v71 (12 to 20 ns and 20 to 28 ns after the kick in the high mode), the first ff_m40c_1v89 run stopped at code 0, vi 0.5 V, where the two readings differed by 577 ppm. Most high-mode readings at ff differed by 700 to 770 ppm. The swing overshoots after start-up and settles with a time constant near 15 ns at -40 C, and vcm, which vp follows, settles with it (6 mV over 20 ns at code 4, vi 0.9 V). A reading that misses the 0.05% agreement is now repeated once with both windows 18 ns later (20 ns in the low mode), so the typical and slow corners keep their run time and ff pays only for the runs that need it.
