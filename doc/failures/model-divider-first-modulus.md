# Divider model: modulus loaded before the program was set

The divider model loaded N from p and ext at time zero. In step_tb those come from plusargs in the same time step, so the divider could read them unknown and take its default of 32. In the low mode the first period was then 32 LO edges instead of 16, and step_tb found no DIV edge near the first REF edge.

The divider now loads N on its first LO edge, and at the end of every period after that, as the 2/3 chain does.
