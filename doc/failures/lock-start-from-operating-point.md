# lock and cycles benches: oscillator started from its operating point

Enabled from rest, vco_core dragged its varactor references down for several hundred ns (vco_core-enable-drags-references), so the lock and cycles benches started the oscillator from its operating point instead. No loop bench then saw the start that the controller makes, and the lock bench used a fixed code 1 that suited the typical corner only.

Both benches now include benches/loop_start.inc, which enables the oscillator from rest, waits the 0.3 us of START, and searches the code and the lock value of vi in the same run before the pumps start. With the core of that time, a scratch run of the fragment at tt_27c_1v80 read the carrier still falling by 2 to 3 MHz in 8 ns at 0.36 to 0.38 us, and vi from 0.90 to 1.10 V moved it by 17 MHz on code 5, where the operating-point start had given 380 MHz/V on code 1. The whole lock run with that core ended with vi at the rail and 3.3 ns of error. With the core's fix the same bench locks at all three corners (doc/lock.md).
