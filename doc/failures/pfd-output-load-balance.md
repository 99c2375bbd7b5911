# pfd: output load balance and static phase error

The four output stages were sized alike, but up and upb carry about 70 fF of PMOS switch gates and dn and dnb about 12 fF of NMOS gates. In the pump bench without mismatch, DIV had to lag REF by 27.6, 32.2 and 39.6 ps at vi = 0.5 V (tt_27c_1v80, ss_125c_1v71, ff_m40c_1v89) before cp_int delivered no net charge.

We first sized the up and upb paths four times wider, with a two-times taper before them and the first stages of both halves doubled so the hold nodes stay alike. The four edges then matched within 30 to 51 ps (20 to 80 percent), but the zero-charge offset rose to 41.6 ps at tt and 43.4 ps at ss. Sharper up edges make the up side deliver less charge, so the slow up edges had been hiding part of the error, not causing it.

The fix loads dn and dnb instead. Each carries a dummy pfet_01v8_lvt (W = 6 um, L = 0.35 um) with source, drain and body at vdd. A 20 um dummy overshot to -54.9 ps at vi = 1.3 V, and 6 um centres the offset over vi. The pump bench (no mismatch) now gives a worst offset of 15.6, 17.7 and 13.7 ps at the three corners, and fe_pfd gives a reset overlap of 90.3 ps at tt.
