# settle: limit of a slowly drifting carrier extrapolated far past the data

In the check run of commit ef960fc the settle bench stopped at ff_m40c_1v89 on its first low-mode fit run: "the carrier is still +57.2 MHz from its fitted limit". The carrier read 2.4685 to 2.4695 GHz from 5 to 18 ns, a drift of 1 MHz (0.04%). The exponential fit took a time constant near the top of its grid (1 us), where a slow drift and an exponential cannot be told apart, and extrapolated the limit 57 MHz (2.3%) past the last reading, which the bench's 0.5% check refused.

Cause: the grid of time constants reached 1 us for a record of about 13 ns.

Fix: the grid stops at twice the span of the readings. The same run now reads 2.470358 GHz, 0.83 MHz beyond its last reading. The figures of every fit run of that check run at tt and ss are unchanged to the printed digit (their time constants were inside the grid). Tests: a carrier drifting by 1 MHz over 13 ns reads within 10 MHz of its last reading, and a carrier 300 MHz from its limit with a 15 ns time constant still fails, in both directions.
