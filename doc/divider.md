# Feedback divider

The divider takes tank A (a_p, a_n) and returns fb at f_osc / N to the PFD. It is a Vaucher chain of five 2/3 cells with range extension: div_buffer, one CML cell (cml_div23) and four TSPC cells (tspc_div23). The SPICE level is `spice/divider.spice`. Its subcircuit `divider` wraps `divider_core`, which is the same netlist with one supply per cell group so that benches can measure the current of each group.

## Operation

Every cell holds a toggle flop T and a modulus flop M, both clocked by the cell's own input:

- T toggles on every clock edge unless M and p are both high, in which case it stays low for one more input cycle (divide by 3).
- M samples mod_in while T is high, so it goes high for exactly one input cycle after T falls, once per chain period.
- out is the inverse of T, so the next cell triggers on the falling edge of T. The next cell's mod_out then changes just after the edge at which this cell samples it, which gives two input periods of setup.

fb is the mod_out of cml_div23. It is a TSPC flop inside that cell which samples mod_in (the mod_out of the first TSPC cell) on the rising edge of out. fb therefore rises once every N input cycles, on an edge of the first cell's output, and stays high for one period of that output (2 or 3 input cycles).

With the tank silent, div_buffer holds its output at a fixed polarity through an offset in its gate bias, so the CML latches stand still instead of oscillating on their own. The inputs are AC-coupled, so this holds at any tank common mode, including vdd with the oscillator disabled. The converter in cml_div23 then rests with out at vdd.

## Programming

| N | ext | p4 | p3 | p2 | p1 | p0 |
|---|---|---|---|---|---|---|
| 16 | 1 | x | 0 | 0 | 0 | 0 |
| 31 | 1 | x | 1 | 1 | 1 | 1 |
| 32 | 0 | 0 | 0 | 0 | 0 | 0 |

In general N = 16 + p0 + 2 p1 + 4 p2 + 8 p3 with ext high, and N = 32 + p0 + 2 p1 + 4 p2 + 8 p3 + 16 p4 with ext low. p0 goes to cml_div23, p1 to p4 to the TSPC cells in order. ext goes to the ext port of the fourth cell (xcell3), which then treats its mod_in as high and the fifth cell no longer takes part. The ext ports of the other TSPC cells are tied to vss, and the mod_in of the last cell to vdd. All levels are 0 and vdd and static.

## Cells

| Cell | Ports | Transistors | Contents |
|---|---|---|---|
| div_buffer | in_p in_n out_p out_n ibias vdd vss | 4 | 150 fF input coupling, gates biased 57 mV apart, lvt pair 12 um / 12 um with 1 mA tail mirror (40:1), 800 ohm loads on a shared 350 ohm |
| cml_div23 | in_p in_n mod_in mod_out p out ibias vdd vss | 51 | four CML latches (400 uA each, 1.1 kohm loads), AC-coupled CML-to-CMOS converter that rests at vdd, TSPC flop for mod_out |
| tspc_div23 | clk mod_in mod_out p out ext vdd vss | 34 | T and M TSPC flops with the 2/3 logic in their first stages |
| tspc_div2 | clk out rst_n vdd vss | 13 | TSPC toggle flop, rst_n low holds out low |

The divider has 4 + 51 + 4 x 34 = 191 transistors, and each fb load adds one tspc_div2 (13).

cml_div23 and tspc_div23 are drawn in Magic (doc/layout.md). The loop benches still simulate both from their schematics with the estimated wire loads of spice/divider.spice, because the cml_div23 sizes that its drawn configuration needs leave the whole-loop decks without an operating point at ff_m40c_1v89 (doc/failures/ff-operating-point-after-divider-resize.md).

### div_buffer

The tank drives the pair through 150 fF MIM capacitors, so about 0.9 of its swing reaches the gates. The bottom plates are on the gate side to keep their parasitic off the tank. Each gate is biased through 20 kohm from a tap on a resistor string that carries the cell's own 25 uA into the mirror diode. The 2.2 kohm between the two taps puts the in_p gate 48 to 67 mV above the in_n gate over corners, and the 6 kohm below them lifts the gate common mode to about 1.0 V. The rest output is 120 to 174 mV differential with out_p high, whatever the tank's DC level. A 62 mV rest output was not enough to keep the CML latches still at ff_m40c_1v89 (doc/failures/div_buffer-offset.md), and an offset taken from unequal pair widths collapsed with the tank at vdd (doc/failures/div_buffer-tank-common-mode.md).

The shared load resistor sets the output common mode near 1.1 V, because the CML clock switches need that headroom at ss_125c_1v71. The input capacitance is 11.9 to 13.0 fF per side over corners against a 25 fF budget.

The coupling corner is near 50 MHz. A step of the tank common mode (the oscillator being enabled from rest moves it from vdd to about 1.0 V) pulls both gates with it, and the bias recovers with a time constant near 3.3 ns (20 kohm against about 165 fF). fb is therefore not to be trusted for the first tens of nanoseconds after such a step, which has not been simulated at the block level.

### cml_div23

The four latches are the T master and slave and the M master and slave, with a tail, a clock pair, a data pair and a regeneration pair each. The logic is folded into the master latches without a third stacked level:

- In the T master a 14 um device gated by the M slave shares the data pair's source through the p switch. With M high it outweighs the 6 um T pair and holds T low for the extra cycle. The count bench of the drawn cell found that it loses this contest at ff_m40c_1v89 and 2.3 GHz, so the cell counts 2 when set to 3 (doc/failures/cml_div23-count-at-ff-and-drawn-converter.md).
- In the M master a 12 um device gated by the inverse of mod_in pulls the output low whenever mod_in is low.

The out converter is a 72 fF MIM capacitor from tp into an inverter (6 um over 3 um) that is self-biased through 28 kohm, then two inverters. The second inverter has equal widths, so its trip point lies below that of the first. With the CML latches at rest, ki and ka sit at the first trip point, kb rests low (0.24 to 0.57 V over corners and the cold crossing) and out rests at vdd, so ripple on tp is not amplified into edges (doc/failures/cml_div23-converter-rest.md). The skew also centres the decision level between the two phases of ka when T is high for one cycle in three. Note that the converter takes a few nanoseconds after power-up to reach its bias point (the coupling corner is near 70 MHz), so the first fb edges of a run that starts from power-up are not to be trusted.

### tspc_div23

The first stage of the T flop computes T + M p from tb, mb and the inverse of p, and the first stage of the M flop computes the inverse of (mod_in + ext) t. In every first stage the clock PMOS sits next to the output node, because the feedback inputs change while the clock is high and an internal node would otherwise share its charge onto it (doc/failures/tspc_div23-charge-sharing.md).

## Results

All figures are from the schematics with junction areas and the wire estimates of `spice/divider.spice`. The tank is a differential sine through 50 ohm per side at a 1.0 V common mode unless noted, and fb is loaded with 5 fF (PFD input), 10 fF of wire and a tspc_div2.

| Bench | Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| div_ratio | count error, N = 32 at 4.83 GHz (cycles) | 0 | 0 | 0 |
| div_ratio | count error, N = 31 at 4.65 GHz (cycles) | 0 | 0 | 0 |
| div_ratio | count error, N = 16 at 2.43 GHz (cycles) | 0 | 0 | 0 |
| div_toggle | cml_div23 ratio at 6 GHz, set to 3 | 3.001 | 3.001 | 3.001 |
| div_toggle | cml_div23 ratio at 6 GHz, set to 2 | 2.000 | 1.999 | 2.001 |
| div_toggle | tspc_div23 ratio at 3.2 GHz, set to 3 | 3.000 | 3.000 | 3.000 |
| div_toggle | tspc_div23 ratio at 3.2 GHz, set to 2 | 2.000 | 2.000 | 2.000 |
| div_silent | fb edges, tank silent at 1.0 V for 1 us | 0 | 0 | 0 |
| div_silent | fb edges, tank silent at vdd for 200 ns | 0 | 0 | 0 |
| div_silent | fb edges, tank silent at 0.85 V for 200 ns | 0 | 0 | 0 |
| div_silent | fb edges, 5 mV peak residual for 200 ns | 0 | 0 | 0 |
| div_silent | count error, 0.15 V peak at 4.62 GHz, N = 32 | 0 | 0 | 0 |
| div_silent | input capacitance per side (fF) | 12.7 | 13.0 | 11.9 |
| div_offset | div_buffer gate offset (mV) | 57 | 67 | 48 |
| div_offset | div_buffer gate common mode (V) | 1.02 | 1.05 | 0.99 |
| div_offset | div_buffer output at rest, tank at 0.85 V to 1.8 V (mV) | 153 | 174 | 120 |
| div_offset | converter out at rest (V) | 1.80 | 1.71 | 1.89 |
| startup | fb edges from 0.2 to 1.2 us with the oscillator disabled (tail_off_count) | 0 | 0 | 0 |

The toggle ratios are the output period against the input period over a window of 6 to 20 output periods. A departure of up to 2e-3 from the integer comes from the converter's bias point still settling inside the window, not from a lost cycle, which would move the ratio by at least 0.05.

In the start-up bench, high_unwanted_dbc reads -92.1, -70.9 and -93.6 dBc and low_unwanted_dbc -89.4, -84.1 and -86.1 dBc at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89. With the tank common mode at 0.95 V and at 1.2 V, div_ratio with its first case at 0.15 V peak and 4.62 GHz counts N = 32, 31 and 16 with no error at all three corners.

At the slow and cold crossing (ss models, 1.71 V, -40 C), div_ratio counts N = 32, 31 and 16 with no error, and cml_div23 set to 3 at 6 GHz gives 3.002 in div_toggle.

Supply current at 4.83 GHz with N = 32 (div_ratio):

| Group | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| div_buffer | 0.91 mA | 0.87 mA | 0.93 mA |
| cml_div23 | 1.81 mA | 1.62 mA | 1.90 mA |
| four tspc_div23 | 0.33 mA | 0.33 mA | 0.34 mA |

CPU time of one run on one core:

| Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| div_ratio (three cases, 32 ns each) | 31 s | 29 s | 30 s |
| div_toggle (four cases, 14 to 15 ns each) | 18 s | 17 s | 17 s |
| div_silent (1 us silent, three 200 ns cases, 40 ns small swing) | 359 s | 357 s | 349 s |
| div_offset (six operating points) | 1.5 s | 1.3 s | 1.5 s |

## Input margin

The divider must count on tank A at every code of both modes, and stand still when the tank is silent. We measure the swing it gets from the oscillator itself and the least swing with which it still counts, near the top of each band:

- div_tank runs the oscillator, cml_out and the divider as the start-up bench builds them (vp and vi at vcm, kick 10 ns after enable) for 100 ns at codes 0 and 7 of each mode. Code 0 of the high mode is the top of the band search. It reads tank A's peak swing on the smaller side over the last 20 ns and checks every fb period after 40 ns against N = 16 or 32.
- div_margin drives the divider through 50 ohm and the tank's wire per side with a sine from 0.03 to 0.60 V peak per side, at 5.5 GHz with N = 32 and at 2.7 GHz with N = 16. Both frequencies lie above the top of their band at every corner (the high drive of div_range is 5.10 to 5.39 GHz). The least swing is the smallest from which every larger one counts exactly after 12 ns.

benches/div_count.py reads both runs. It places each fb edge by its phase in the input cycle, and a period more than 0.05 input cycles off N, or a missing one, is an error.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| tank A swing per side, low mode, code 0 (V) | 0.478 | 0.482 | 0.436 |
| tank A swing per side, low mode, code 7 (V) | 0.509 | 0.504 | 0.471 |
| tank A swing per side, high mode, code 0 (V) | 0.511 | 0.456 | 0.532 |
| tank A swing per side, high mode, code 7 (V) | 0.420 | 0.334 | 0.469 |
| carrier, low codes 0 and 7 (GHz) | 2.527, 2.288 | 2.433, 2.189 | 2.638, 2.402 |
| carrier, high codes 0 and 7 (GHz) | 5.079, 4.496 | 4.922, 4.330 | 5.232, 4.671 |
| fb errors at the four points | 0 | 0 | 0 |
| least swing that counts, 2.7 GHz, N = 16 (V) | 0.07 | 0.07 | 0.07 |
| least swing that counts, 5.5 GHz, N = 32 (V) | 0.10 | 0.10 | 0.10 |
| margin, low mode (smallest swing over least) | 6.8 | 6.9 | 6.2 |
| margin, high mode | 4.2 | 3.3 | 4.7 |
| div_range errors at 1.05 times the search top | 0 | 0 | 0 |

About 0.92 of the tank swing reaches the div_buffer gates. The least swing at 2.7 GHz lies close to the built-in offset: at 0.05 V the gate swing (46 mV) is below the offset of 48 to 67 mV at every corner, and the divider does not count. At 5.5 GHz the buffer's gain has fallen (0.33 to 0.36 V per side at its output from 0.42 to 0.49 V at its gates at the high search top), and 0.10 V is needed. Below the least swing the divider toggles but miscounts (34 cycles for N = 32 at 0.05 and 0.07 V at ss), or stands still. The smallest swing is that of high-mode code 7 at ss_125c_1v71, and it is measured against the need at 5.5 GHz although that code runs at 4.33 GHz. Even so the swing exceeds the need by a factor of 3.3 or more, so neither the offset nor the cells were resized. The offset is still what keeps the divider still with a silent tank (div_silent, silent_divider).

The two failures seen at ss_125c_1v71 after the secondary was resized were faults of the measurement, not of the divider (doc/failures/divider-slow-corner-after-secondary.md). Runs: div_tank at the three corners on commit 8308653, div_margin and div_range on commit e20a1ff. The start-up bench was rerun at the three corners on the cells of commit 74e6546, which this work leaves unchanged, and tail_off_count (silent_divider) read 0 at each.

| Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| div_tank (four 100 ns runs), CPU | 233 s | 238 s | 251 s |
| div_margin (sixteen 64 ns runs), CPU | 316 s | 371 s | 343 s |
| div_range, CPU | 185 s | 192 s | 206 s |
| startup, CPU | 567 s | 533 s | 577 s |

## Schematics

The schematics are drawn as circuit diagrams (review finding F8): signal path left to right, vdd at the top and vss at the bottom, wires inside each cell, and labels only for ports, bulk ties and the few nets that would cross the drawing. Nets that a bench, script or note names keep their names. We compared each redrawn netlist with the one of commit c38faf6, before the redraw, by netgen (`scripts/schematic_compare.sh CELL c38faf6`, run at commit d6921ea): the same devices, sizes, connections and port order.

| Cell | Devices | netgen against c38faf6 |
|---|---|---|
| div_buffer | 13 | circuits match uniquely, no property errors |
| cml_div23 | 61 | circuits match uniquely, no property errors |
| tspc_div23 | 34 | circuits match uniquely, no property errors |
| tspc_div2 | 13 | circuits match uniquely, no property errors |

## Limitations

- The divider has 191 transistors against an aim of 120 for the whole-loop deck. The four TSPC cells hold 136 of them, and each needs its 2/3 logic, an inverse of p and the inverters that make t, out and mod_out.
- The self-biased converter needs a few nanoseconds to settle after power-up, so a deck that starts the divider from rest must allow for that before it counts fb.
- At the slow and cold crossing the converter loses the 3 GHz and 3.2 GHz square waves of div_toggle (cml_div23 set to 2 at 6 GHz, and the TSPC cases clocked by it). These lie above the 2.4 GHz that the CML cell puts out in use, and div_ratio passes there (doc/failures/cml_div23-cold-converter.md).
- At the fast and hot crossing (ff models, 1.71 V, 125 C), div_toggle gives 2.665 for cml_div23 set to 3 at 6 GHz and loses the case set to 2, and ngspice reports failed gmin stepping on its way to the operating point. The earlier cells gave 2.989 there. Set to 3 at 4.83 GHz, the cell still divides (2.999 over 10 output periods), with only 0.29 V of swing on tp. div_ratio counts N = 32, 31 and 16 with no error there, in a run of about 4 minutes. The cause of the 6 GHz failure is open.
- At the cold crossing kb rests at 0.57 V, which leaves less margin against the out inverter's trip point than the 0.24 to 0.42 V at the three corners. Silence has not been simulated at the crossing.
