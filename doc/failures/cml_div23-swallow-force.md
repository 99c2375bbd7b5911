# cml_div23: swallow lost in the chain at 4.65 GHz

With a 9 um force device behind the 9 um p switch against the 6 um T pair, the cell divided by 3 with mod_in tied high in div_toggle but never swallowed in the chain at 4.65 GHz. N = 31 gave 30 cycles. The M pulse was present during the whole master tracking phase, but the series switch took away enough of the force device's current that the T pair won.

The force device and its p switch are now 14 um, and N = 31 counts 31 at all three corners (div_ratio).
