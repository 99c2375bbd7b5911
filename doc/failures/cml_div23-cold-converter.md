# cml_div23: converter too weak at ss, -40 C

The slow and cold crossing (ss_125c_1v71 models and supply at -40 C) was run with div_toggle and div_ratio. The CML latches divided correctly at 4.83 GHz, but the out converter with 1.5 um and 0.75 um inverters could not bring the short high phase of T (one input cycle in three) to the rails. out stayed below 0.25 V and fb never toggled.

Doubling the self-biased stage and the stage after it to 3 um and 1.5 um made N = 32 and N = 16 count correctly at the crossing, but N = 31 at 4.65 GHz then counted 35 cycles, the 3 GHz output of the CML cell set to 2 at 6 GHz still did not pass, and the wider converter toggled on a silent tank (cml_div23-converter-silence.md). That change was taken back, so the crossing fails with the present sizing and stays open.

The crossing now passes div_ratio with the converter that rests at a defined level (cml_div23-converter-rest.md). The 3 GHz and 3.2 GHz square waves of div_toggle (cml_div23 set to 2 at 6 GHz, and the TSPC cases clocked by it) are still lost there.
