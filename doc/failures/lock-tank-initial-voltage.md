# lock bench: tank started with node voltages

The first lock bench set an initial differential voltage on the tank nodes with .ic. The coils are DC shorts between those nodes, so the operating point put a large current through them, and the transient stopped at 9 ps with "timestep too small".

The tank is now started by a 20 ps current pulse into both tanks in the antiphase pattern, which gives the coils their initial currents. The oscillator is at full swing within a few nanoseconds.
