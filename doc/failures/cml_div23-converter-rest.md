# cml_div23: converter rest level against the cold crossing

With every converter stage at the same width ratio, ki, ka and kb all rest at one trip point and out sits near 0.69 V at tt. The converter then amplifies any ripple on tp. We moved the trip point of the second stage below that of the first, so ka rests on the high side of it, kb rests low and out rests at vdd.

The first try used 0.75 um over 1.5 um in the second stage with the first stage unchanged. The rest level was good (kb 0.06 V at tt), but at the cold crossing (ss models, 1.71 V, -40 C) ka swung only from 0.40 to 0.97 V and kb never passed 0.59 V, so out stayed at vdd. A first stage of 3 um over 1.5 um with a second stage of 1.5 um over 2.5 um divided by 3 at the crossing but lost the 2.4 GHz square wave of N = 32 (out between 0.54 and 1.77 V), because the skew left too little of the swing on one side. The kept sizing is 6 um over 3 um for the self-biased stage and 3 um over 3 um for the second stage. It counts N = 32, 31 and 16 correctly at the crossing, and kb rests between 0.24 and 0.57 V over corners and the crossing.
