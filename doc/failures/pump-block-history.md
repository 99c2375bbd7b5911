# Pump bench: offset search disturbed by its own steps

The first offset search moved DIV 30 ps between blocks of two cycles and read the secant block two cycles later. At tt_27c_1v80, vi = 0.9 V, it gave a zero-charge offset of 9.33 ps, while a 250 ns run at one fixed offset settled to 11.93 ps. Each block changes the net charge of cp_prop, which moves vp and vcm with a time constant near 50 ns, and the cp_int charge follows vp by about 0.07 ps per mV through the switch lines that both pumps share. The search now steps 10 ps, waits eight cycles before each block after the second and takes the zero from the last block. It gives 11.93 ps in the same case.

An earlier version also stepped vi from 0.5 to 0.9 and 1.3 V inside one transient. cp_int slews its replica loop (1 pF, 10 uA) for about 50 ns after a 0.4 V step, and the charge per cycle swung by more than 60 ps' worth for seven cycles. Each vi now has its own transient from its own operating point.

With three blocks, the search still ended far from zero in samples whose charge curve flattens near zero. In ff_m40c_1v89 sample 5 at vi = 0.5 V the first two blocks read -2.9 and -2.6 fC a cycle at 24.7 and 36.3 ps, the secant step went to 111.9 ps, and the script refused a 23.6 ps step back to zero. The deck now adds up to three blocks, by secant (at most 40 ps a step) or by false position once two blocks bracket zero, until one carries less than 0.1 fC a cycle. The script takes its slope from a block at least 3 ps from the last one.

The first faster search kept the secant in DIV source time and stepped only 4 ps from block 1. On tt_27c_1v80 sample 1 its fourth and fifth blocks at vi = 0.9 and 1.3 V stayed at 0.36 to 0.41 fC a block and never reached 0.2 fC. The REF path delay still falls by about 2.5 ps between blocks 1 and 2, so the source-time secant was off by more than half of the 4 ps step. False position also held on to block 1, which was measured before vp settled and whose charge was about 0.4 fC too low. The deck now steps in offset measured from the edges of each block, false position uses the latest block of the other sign, and the search stops once a block lies within 1.5 ps of zero at the slope to the farther of blocks 1 and 2.

Mismatch sample 13 still did not converge at vi = 0.5 V at tt_27c_1v80 and ss_125c_1v71, and the script refused it (72.3 and 19.3 ps from zero). Fixed-offset runs of that sample at tt show the cause. After the enable, vp - vcm moves from about -20 mV to +24 mV with a time constant of about four cycles, and a block at cycle 6 reads up to 0.9 fC a cycle above its settled charge, about 0.3 fC at cycle 10 and within 0.05 fC from cycle 18. Block 2 read +0.02 fC at 24.7 ps, where the settled charge is about -0.4 fC. False position kept returning to it, so blocks 3 to 5 stayed between 24.5 and 25.6 ps. Blocks 1 and 2 now give only the slope, and the secant and the bracket use blocks 3 onwards. Sample 13 then gives 27.26 ps at tt in four blocks (commit 38223cc), against 27.45 ps from the fixed-offset runs.
