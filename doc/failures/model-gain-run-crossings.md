# model bench: gain run not settled at the crossings

The model bench's gain run starts the oscillator from its operating point at the anchor code and requires the carrier to move by less than 0.05% between 12 to 21 ns and 21 to 30 ns (20 to 30 and 30 to 40 ns in the low mode) before it steps vp. At the three corners it moves by less than that. At ss, -40 C, 1.71 V (bias cell at 15 uA) it moved by 0.13%, and at ff, 125 C, 1.71 V by 0.067%, so the bench stopped there, and at ff, -40 C, 1.89 V with high R and C one vp level found no settling time constant up to 60 ns. Not fixed yet: the gain run needs a longer wait, or a start that reads the swing before it steps vp, where the bias current is far from its corner value. The crossings stay in signoff/pending with the estimate of scripts/loop_centre.py.
