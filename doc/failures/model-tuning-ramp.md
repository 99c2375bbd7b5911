# model bench: tuning ramp read high after fast vi steps and code steps

The first ramp schedules read the tuning curves up to 1% away from settled points, in three ways.

- A ramp down faster than about 20 mV/ns, or vi returned from 1.33 to 0.5 V in 1 ns before each up ramp, read 0.3 to 0.9% high for tens of ns. vi_shift's follower sinks only a few uA, so vi_shift lags a falling vi and the top varactor group sits too high. The bench now ramps alternately up and down at 20 mV/ns (0.5 to 1.3 V in 40 ns).
- Up and down ramps of one code differed by 0.25 to 0.3%, because the carrier follows vi about 1 ns late. vi is delayed by 1 ns before the cycles are paired with it (0.8 to 1.1 ns fitted at the three corners from both directions of one code).
- The ramp after a code step read up to 1% off for its first 8 to 10 ns at ss_125c_1v71, and codes 2, 4 and 6 were not monotonic near 0.5 V. A bank's switch nodes recharge through their bias resistors after the step. The bench holds vi for 12 ns after each code step before the ramp starts.

One comparison on the way was wrong for another reason. The settled points were first run with ngspice directly, without the `ngbehavior=hsa` of the `.spiceinit` that signoff gives every run, and read 0.36 to 0.5% below the bench's runs of the same deck. The ramp is now compared only with settled points that run under signoff (the `tune_check` block bench).
