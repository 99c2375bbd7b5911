# Loop bench: PFD timing set by the time step

The behavioural PFD samples REF and DIV through adc_bridge, which only sees a threshold crossing at the next accepted time point, so every edge is late by up to one step. With tmax = 10 ps the high-mode phase step read 28.0 ps at 0.5 us, against 21.3 ps from the loop model. The bench now uses tmax = 2 ps (21.6 ps, 1 ps gives 21.3 ps), which costs about 0.25 M steps per 0.5 us.
