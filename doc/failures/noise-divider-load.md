# Noise budget: kick transient too slow with the whole divider

With the whole divider and the clk_cnt divide-by-2 as the tank's load, 6 ns of the kick transient took 35 s of CPU time, against 5.6 s with no divider. A run of 20 kicks took 170 s for one mode, so both modes did not fit in the 5 minutes a corner that the budget may take. The tank sees only the div_buffer input, div_buffer sees cml_div23, and cml_div23 sees the first tspc_div23. The kick deck now stops the chain after that first TSPC cell, with their wire estimates, which takes 13 s for the same 6 ns. The .noise and .ac deck keeps the whole divider, because it runs at the operating point only.

The cut chain never requests a swallow, so fb (the mod_out of cml_div23) stands still. The slew rate for the edge estimate is read at clk1, the cml_div23 output, instead.
