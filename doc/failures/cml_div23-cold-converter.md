# cml_div23: converter too weak at ss, -40 C

The slow and cold crossing (ss_125c_1v71 models and supply at -40 C) was run with div_toggle and div_ratio. The CML latches divided correctly at 4.83 GHz, but the out converter with 1.5 um and 0.75 um inverters could not bring the short high phase of T (one input cycle in three) to the rails. out stayed below 0.25 V and fb never toggled.

The self-biased stage and the stage after it were doubled to 3 um and 1.5 um. At the crossing N = 32 and N = 16 then count correctly and the CML cell divides by 3 at 6 GHz. The crossing still fails in two cases, which stay open: with the CML cell set to 2 at 6 GHz the 3 GHz output does not pass the converter, and N = 31 at 4.65 GHz counts 35 cycles instead of 31.
