# tspc_div23: mod_in setup missed at 4.83 GHz

At first every cell was clocked on the rising edge of the previous cell's T. The modulus signal then had one input period of that cell to return. At 4.83 GHz the second cell's output edge came 150 ps after its clock edge and the third cell's mod_out came 160 ps after that, which left about 135 ps for the first stage of the second cell against a 414 ps period. The sample was missed, and N = 32 gave a period of 8 input cycles.

Every cell now clocks on the falling edge of the previous T (out is the inverse of t). The modulus signal then changes just after the edge at which it is sampled, so it has two input periods of setup and the clock-to-output delays give the hold margin. The cycle model of the chain gives the same ratios as before (16 to 63), and N = 16, 31 and 32 count correctly at all three corners.
