# settle bench: oscillator fitted with vi and vp tied to vcm

The band search runs of the fit first tied vi and vp to the bias cell's vcm, as the preset leaves them. On code 2 in the high mode at tt_27c_1v80 (with the core before its varactor references were made stiff) the carrier then read 4.8119 GHz, against 4.8075 GHz with vi and vp held at the same 0.902 V by sources. The varactors' rectified current flows into vcm, whose source resistance is about 3.2 kohm, and shifts it while the tank swings. Points taken that way do not belong on a tuning curve whose vi and vp are held by the filter, and mixing them gave a Kvi of 484 MHz/V against about 375 MHz/V.

Every fit run now holds vi and vp with sources. The first search run uses 0.9 V and the later ones the vcm read from the operating point.
