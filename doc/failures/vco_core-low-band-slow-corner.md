# vco_core: low band short at the slow corner

The check run of commit 689dbfd read the low band's top at 2.390 GHz at ss_125c_1v71 in the model bench, under the 2.43 GHz limit, while ff_m40c_1v89 reached down to 2.249 GHz, 121 MHz under its 2.37 GHz limit. The cycles bench at ss_125c_1v71 then had no low-mode lock point: the calibrated code could not bring the divider to the reference, the divider gave fewer than two edges in the measure window, and its measure `div_t2` found nothing.

Cause: the tank's mode ratio sat about 3% above the ratio of the two channels. The high band was centred (4.977 GHz top at ss, 4.478 GHz bottom at ff), so the whole shortfall was the low mode's, and the bank could not move it without moving the high mode.

Fix: the secondary's varactor went from 400/1 um (40 fingers) to 56/8 um (7 fingers), and its resistor from about 200 to about 100 ohm a side. Both lift the low mode and leave the high mode within 0.5% (tank bench: ss low top 2.438 to 2.520 GHz, ff low bottom 2.339 to 2.432 GHz, small-signal). The knobs and the ones rejected are in the oscillator notes, section "Centring the low band".
