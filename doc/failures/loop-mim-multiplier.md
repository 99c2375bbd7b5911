# Loop filter: MIM multiplier ignored

The first loop_behav run moved vi by 26 mV in 0.2 us after a 300 ps phase step, where the loop model predicts about 4 mV. C_I had been written as cap_mim_m3_1 with MF=20, which the kit's SPICE subcircuit only uses for its mismatch term, so C_I was 1.0 pF instead of 20 pF. The instance now carries m=20 beside MF=20, and loop_behav_filter measures 19.98 pF at tt.
