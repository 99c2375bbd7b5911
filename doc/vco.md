# Dual-resonant oscillator

The oscillator is one LC tank with two resonant modes. Two cross-coupled sub-oscillators are stacked on one bias current: a PMOS pair on tank A and an NMOS pair on tank B. The shared coil L_S joins a to b on each side and carries the DC current of the stack. Tank A carries the primary L_A of the mode transformer, whose secondary L_2 is loaded by a switching MOS varactor and a resistor. No switch sits in the tank. The low mode (2.4 GHz) is the in-phase mode, with tank B swinging about twice tank A. The high mode (4.8 GHz) is the antiphase mode.

The schematic is `cells/vco_core.sch`. `spice/vco.spice` adds the coil models of `spice/coils.spice` and the wire estimates.

## Tank

| Element | Value | Note |
|---|---|---|
| L_A | 4.0 nH differential | primary of the mode transformer |
| L_2 | 5.4 nH differential, k = 0.6 | secondary |
| L_S | 7.4 nH per side | carries the stack current |
| C_A | about 1.3 pF per side | fixed MIM 0.21 pF, bank, varactors, devices, buffers |
| C_B | about 0.25 pF per side | bank, varactors, devices |
| secondary | 56/8 um nfet_01v8 pair (7 fingers), about 100 ohm per side to vdd | long, narrow gate and low resistor centre the low band at the corners |
| bank | 3 bits, 52/104/208 fF on A and 9.5/19/38 fF on B | step about 1.7% |

Each coil is a pi model with a skin-effect branch. Its Q equals `coil_q` at both carriers within 3%, and its oxide capacitance scales with `coil_cox`.

The two modes select as follows:

- The secondary resonates near the unwanted mode. With the varactor inverted (high mode, mode_b low) its capacitance is set by the gate area; the secondary resonates below the in-phase mode, which damps that mode and shortens L_A at 4.8 GHz. Depleted (low mode) the capacitance is mostly gate overlap and junction, which scale with the width; the secondary resonates near the antiphase mode, which damps it and lengthens L_A at 2.4 GHz. This follows the switching-varactor approach of "A Dual-Resonant Mode 10/22-GHz VCO With a ...", section III-C, with its sizing argument of section IV.
- A mode-steered coupling pair from tank A into tank B supplies most of the selectivity. The straight pair (gate a_p, drain b_p) is a negative conductance for the antiphase mode and a positive one for the in-phase mode. The crossed pair does the opposite. The mode bit steers the tail bias to one pair's tail transistor, so the switches act on gate voltages and never on the tank.

The secondary alone does not select the high mode. With the coupling pair's gm taken out of the same measured tank, the unwanted mode needs only 0.47 to 0.67 times the wanted mode's start-up conductance in the high-mode state, and 0.94 to 1.08 times in the low-mode state (tank bench, `alone_ratio` figures). The coupling pair raises that to 5.2 or more.

### Centring the low band

The first secondary (400/1 um varactor, 200 ohm a side) left the low band short at ss_125c_1v71: the model bench of the check run of commit 689dbfd read a top of 2.390 GHz there, under the 2.43 GHz limit, while ff_m40c_1v89 reached down to 2.249 GHz, 121 MHz under its 2.37 GHz limit. The high band was centred (top 4.977 GHz at ss, bottom 4.478 GHz at ff), so only the low mode could move. Two knobs on the secondary move the low mode and leave the high mode within 0.5%:

| Change (tank bench, small-signal) | ss low top, GHz | ff low bottom, GHz | ss high wanted gain |
|---|---|---|---|
| first secondary, 400/1 um, 200 ohm | 2.438 | 2.339 | 2.07 |
| varactor 56/8 um, 200 ohm | 2.483 (+1.8%) | 2.379 (+1.7%) | 2.09 |
| varactor 400/1 um, 100 ohm | 2.484 (+1.9%) | 2.405 (+2.8%) | 2.06 |
| varactor 56/8 um, 100 ohm (chosen) | 2.520 (+3.4%) | 2.432 (+4.0%) | 2.08 |
| varactor 400/1 um, 72 ohm | 2.525 (+3.6%) | 2.458 (+5.1%) | 2.06 |

The depleted varactor's capacitance is mostly gate overlap and junction, which scale with the width, so a long narrow gate of the same area lowers it and lifts the low mode evenly at every corner; the inverted capacitance, set by the area, keeps the high mode. A gate area under about 400 um2 lowers the high-state wanted gain at ss below 2.0 (60/6 um gave 1.98), so the width could not go lower. The smaller resistor lifts the low mode further but more at ff than at ss (measured at the two corners; the cause was not separated), so it was taken only to 100 ohm. The low band needs a lift between 1.7% (ss top to 2.43 GHz) and 5.4% (ff bottom to 2.37 GHz) if the model keeps its ratio to the tank bench; the chosen secondary gives 3.4% and 4.0%, about 1.5% from each end.

In oscillation (model bench, development runs of commit 95d9b1f, settled carrier over eight codes and vi 0.5 to 1.3 V) the low band reads 2.132 to 2.457 GHz at ss_125c_1v71 and 2.217 to 2.548 GHz at tt_27c_1v80; at ff_m40c_1v89 it reads 2.325 to 2.675 GHz (model bench of the check run of commit ef960fc). The lift in oscillation is 2.8% at ss and 3.4% at ff (bottom), near the small-signal estimate. The margins are 27 MHz at the ss top and 45 MHz at the ff bottom. The failure note "Low band short at the slow corner" holds the cause.

## Tank bench

`benches/tank.sp` biases the core and measures the odd-mode two-port impedance of tanks A and B from 1 to 8 GHz. `benches/tank_modes.py` takes the pairs' measured gm out of it, which leaves the passive tank with the devices' capacitance and output conductance. It then finds every mode where an eigenvalue of Z G is real and positive, and prints each mode's small-signal loop gain at the bias point's gm. The sweep covers both secondary states, codes 0 and 7, and coil_q 10 and 12 at each corner.

| Corner | State | Wanted mode, GHz | Wanted loop gain | Worst unwanted loop gain | Threshold ratio | Secondary alone |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | high | 4.36 to 4.94 | 2.54 to 3.15 | 0.60 | 5.3 | 0.53 to 0.61 |
| tt_27c_1v80 | low | 2.31 to 2.60 | 3.04 to 3.18 | 0.47 | 6.6 | 0.99 to 1.02 |
| ss_125c_1v71 | high | 4.20 to 4.81 | 2.08 to 2.83 | 0.54 | 5.3 | 0.47 to 0.56 |
| ss_125c_1v71 | low | 2.22 to 2.52 | 3.02 to 3.12 | 0.38 | 8.0 | 1.07 to 1.08 |
| ff_m40c_1v89 | high | 4.60 to 5.18 | 2.80 to 3.26 | 0.63 | 5.2 | 0.61 to 0.67 |
| ff_m40c_1v89 | low | 2.43 to 2.72 | 2.91 to 3.04 | 0.55 | 5.3 | 0.94 to 0.97 |

Run: `signoff sim signoff/spectrumpair.toml tank --corner CORNER`, schematic. The frequencies are small-signal at vi = vp = 0.9 V. In the whole loop with the oscillator settled they come within about 1% of these. The table was read with the secondary of the low-band centring below (56/8 varactor, 100 ohm), tank bench at the three corners on the work tree of the commit that made that change.

The ratio is the start-up conductance of the easiest unwanted mode over the wanted one's, which is the budget of at least 2.5. The wanted loop gain is at least 2.0 and every unwanted one at most 0.8 at every corner, code and coil Q.

## Devices and bias

| Device | Size | Reason |
|---|---|---|
| PMOS pair | pfet_01v8_lvt 130/0.35 | lvt keeps \|VGS\| near 0.73 V at ss_125c_1v71 |
| NMOS pair | nfet_01v8_lvt 28/0.15 | gm about 0.75 of the PMOS pair's. Above that the tank B mode near 3 GHz starts in the high state |
| coupling pairs | nfet_01v8_lvt 70/0.15 each | gm about 2.2 times the PMOS pair's |
| tails | nfet_01v8 L 0.25, 36x and 120x the 25 uA input diode | short L keeps the bias node fast, so the core starts within 20 ns |
| reference ladder | 16 slices, each a pfet_01v8 8/0.5 source, res_high_po_0p35 L 14 and 17.6 and an nfet_01v8 2/1 diode | 333 uA at tt, stiff against the varactor gates at enable (see Tuning) |
| bias filters | res_xhigh_po_0p35 4.0 Mohm with 4.4 pF on the tail bias and on the ladder source gate, 2.0 Mohm with 1.1 pF on the vi_shift sink gate | remove the flicker of M12, M38 and the bias cell (doc/noise.md); bypassed while en is low, and the tail gates charge from the diode for 90 ns after enable |

### Headroom

The stack is \|VGS,P\| + VGS,N + VDS,tail, so the tails get whatever the two pairs leave of the supply. vco_core has three tail current sources: M9 under the NMOS pair, M10 under the straight coupling pair and M11 under the crossed one. The mode bit grounds the gate of the coupling tail that it does not select. The start-up bench reads the operating point with the core enabled before its transients run. It prints VDS, VDSAT and VDS - VDSAT of M9 and of the selected coupling tail, and the bias current in the core's input diode M12. It fails the run if the unselected coupling tail carries more than a tenth of the selected one's current.

| Corner | Bias current | Mode | M9, VDS / VDSAT / margin | M10 | M11 |
|---|---|---|---|---|---|
| ss_125c_1v71 | 26.4 uA | high | 0.233 / 0.178 V / 54.5 mV | 0.221 / 0.178 V / 42.9 mV | off (VDS 0.866 V, 2 nA) |
| ss_125c_1v71 | 26.4 uA | low | 0.233 / 0.178 V / 54.5 mV | off (VDS 0.866 V, 2 nA) | 0.221 / 0.178 V / 42.9 mV |
| ss_m40c_1v71 | 15.2 uA | high | 0.149 / 0.092 V / 57.4 mV | 0.146 / 0.092 V / 54.3 mV | off (VDS 0.697 V) |
| ss_m40c_1v71 | 15.2 uA | low | 0.149 / 0.092 V / 57.4 mV | off (VDS 0.697 V) | 0.146 / 0.092 V / 54.3 mV |

The selected coupling tail carries 2.74 mA and M9 0.83 mA at ss_125c_1v71, and 1.52 and 0.46 mA at the crossing. \|VGS,P\| and VGS,N are 0.729 and 0.734 V at ss_125c_1v71, and 0.798 and 0.755 V at the crossing. At tt_27c_1v80 (24.6 uA) the smallest margin is 192 mV, and at ff_m40c_1v89 (23.6 uA) 365 mV.

Runs: `signoff sim signoff/spectrumpair.toml startup --corner CORNER` for the signoff corners and `signoff sim benches/crossings.toml startup --corner ss_m40c_1v71` for the ss, -40 C, 1.71 V crossing, schematic, with the bias cell's own current, benches of commit 581a76a (figures `*_tail_n_*`, `*_coupling_tail_*`, `*_bias_ua` and `tail_margin_mv`). Both modes read the same, because the steering only moves the current between two equal coupling tails.

Every tail that carries current is saturated, at least 42.9 mV above VDSAT, at the three corners and at the crossing, so no tail was resized. The margin at the crossing rests on the bias current, which the beta multiplier lets fall to 15.2 uA there (see the note "bias: core current at the temperature crossings"). With an ideal 25 uA into ibias at the same crossing (scratch operating-point deck, not kept), \|VGS,P\| rises to 0.84 V and VGS,N to 0.76 V, the tails sit at VDS 0.089 to 0.091 V against VDSAT 0.110 V, and the tail currents come out about 20% low. The tank bench at that crossing, which feeds ibias from an ideal 25 uA, still gives a threshold ratio of 4.20, a wanted loop gain of 2.48 and a worst unwanted loop gain of 0.77 (tank bench, `--at temp=-40` on ss_125c_1v71). The PMOS pair's \|VGS\| is the largest term, and wider tails would slow the bias node and the start. A PMOS pair of 200/0.35 instead of 130/0.35 (scratch netlist, operating point and tank bench) puts the tails 11 to 14 mV inside saturation at that crossing with 25 uA and raises the tank's threshold ratio to 4.6 or more everywhere, but lowers both modes by about 4% at code 0. It therefore needs a smaller fixed capacitance and new start-up and loop runs before it can replace the present pair, and it is needed only once the bias current stops falling at the cold crossing.

## Tuning

The tuning varactors are nfet_01v8 devices with S/D on the control node. Each gate is AC coupled to the tank through a MIM capacitor four times its size and biased through about 15 kohm (res_high_po_0p35, L = 14 um, read from the ladder's operating point at tt) from one of two references, var_g1 (1.26 V at tt) and var_g2 (1.57 V). The gate time constant is about 10 ns.

The references are a PMOS current source into var_g2, res_high_po down to var_g1 and an nfet diode to vss. They follow the varactors' threshold and not vdd or the tank's DC level. A supply step then moves the varactor bias by nothing but the diode's own change, and the tuning stays where the band search left it.

The ladder is built as 16 parallel slices of 21 uA and is mirrored from ibias, not from the enabled bias_n, so it runs whenever the bias does. Both choices are for the enable. When en rises, the tank falls from vdd to about 1.1 V, every gate follows it through its coupling capacitor, and each reference must then resupply about 1.9 pC through the gate resistors. With a single slice switched by en, the references fell to about -0.3 V and were still about 0.4 V low 500 ns later (see the note "vco_core: enable from rest drags the varactor references down"). The slices keep the DC values of the single ladder at every corner and cost about 0.6 mW while the bias is on.

The integral input vi drives three groups: vi against var_g1, vi against var_g2, and vi shifted down one VGS by a follower against var_g1. Their C-V steps are centred near vi = 0.6, 0.9 and 1.2 V. The follower's sink also hangs on ibias, so vi_shift does not step at enable. The proportional input vp drives one group against var_g2, centred at vcm. All groups sit on both tanks in the ratio C_B/C_A, as does the bank, so both modes move by the same fraction.

In oscillation at code 2 in the high mode, vi from 0.940 to 0.989 V moves the carrier from 4.7830 to 4.8008 GHz, 367 MHz/V, and 4.80 GHz is reached at vi = 0.9865 V (lock bench calibration on fb, tt_27c_1v80, commit d6daaa8, doc/lock.md). Kvi over the whole vi range, its local slope and Kvp are measured by the model bench.

## Start-up

`benches/startup.sp` holds the bias at its operating point and enables the oscillator with cml_out and the divider as loads at t = 0, in each mode at codes 0 and 7, with vi = vp = vcm. After 30 ns a 20 ps current kick gives both modes the same amplitude (tank A twice tank B, as the mode shapes add). `benches/startup_spectrum.py` reads the unselected mode against the selected carrier in the spectrum of v(a_p) - v(a_n) from 50 to 80 ns, away from the carrier's harmonics. The swing over the first and the last 10 ns of that window must agree within 5%, or the script fails the run as not settled. Each case runs for 81 ns with 50 steps a cycle at 5.26 GHz (high mode) or 2.63 GHz (low mode). A last run with the tail off counts fb edges from 0.2 to 1.2 us.

| Corner | Unselected, high c0 / c7 | Unselected, low c0 / c7 | Swing change in the window | fb edges, tail off | CPU |
|---|---|---|---|---|---|
| tt_27c_1v80 | -85.8 / -90.5 dBc | -98.0 / -96.3 dBc | 0.1 to 1.0% | 0 | 4.1 min |
| ss_125c_1v71 | -89.5 / -74.1 dBc | -103.4 / -80.6 dBc | 1.6 to 2.0% | 0 | 4.0 min |
| ff_m40c_1v89 | -83.3 / -84.6 dBc | -89.3 / -99.5 dBc | 0.2 to 0.6% | 0 | 3.9 min |

Run: `signoff sim signoff/spectrumpair.toml startup --corner CORNER`, schematic, benches of commit 581a76a. The CPU is ngspice's analysis time on one core, summed over the five runs, with about five other simulations on the 8-core machine. The tail-off run takes about 40% of it.

The cases ran for 200 ns while this bench also read the enable settling, and they now end with the purity window. Nothing after 80 ns enters the purity reading, and at ss_125c_1v71 the 81 ns runs print the same figures as the 200 ns runs of the previous bench (every case's carrier, line and dBc). To check that the window sees a settled oscillator, the 200 ns records at ss_125c_1v71, the corner whose swing grows most in the window, were read again at 170 to 200 ns with the same script. At 50 to 80 ns the swing is within 2.6% of its final value and the carrier's mean frequency within 1.4% of its final one. The unselected lines read -89.1 / -60.5 dBc (high c0 / c7) and -93.9 / -88.0 dBc (low) there, against -89.5 / -74.1 and -103.4 / -80.6 dBc at 50 to 80 ns. The high-mode code 7 line at 170 to 200 ns is the settled carrier's own window skirt at the edge of the search band (4.07 GHz, 220 MHz below the carrier, rising monotonically toward it), and not the other mode. With the planted fault tests/faults/swapped_switching_varactor.patch applied, the shortened bench reads -13.2 dBc in the high mode and +6.1 dBc in the low mode at tt_27c_1v80, so it still catches that fault.

At the ss, -40 C, 1.71 V crossing the core starts late (15.2 uA of bias), and the swing still grows by 17% across the window in the high mode at code 0, so the bench fails there as not settled (`signoff sim benches/crossings.toml startup --corner ss_m40c_1v71`, commit 581a76a). In the low mode at code 0 the carrier is still near 2.83 GHz in the window, outside the carrier search band. The purity at that crossing is therefore not measured.

### Mode write while oscillating

The controller turns the core off in PRESET for every mode write, so in operation the new mode always builds up from rest. This section covers the other case, a write with the core left enabled (design review finding F10).

`benches/mode_change.sp` is the start-up deck at code 2 (band1 high) without the kick, with vi = vp = vcm. en_vco rises at t = 0 in the first mode, and at 250 ns the mode bit and the divider's ext change together in 100 ps. The write comes after the core's enable hold, which ends about 70 ns after en_vco at ff_m40c_1v89 and about 150 ns after it at ss_125c_1v71. Inside the hold the bias diode still drives the tail gates, which would hide the effect below. Each direction is one run to 331 ns with 3.8 ps steps.

`benches/mode_change_measure.py` finds the write on the mode bit and fails the run if hold_b is still above a tenth of vdd there, if the first mode is not the one running in the 20 ns before it, or if the run ends before the read window. It reads the spectrum of v(a_p) - v(a_n) from 50 to 80 ns after the write with the start-up bench's method, and prints the levels as the line's peak amplitude in dBV:

- the new carrier, the largest line within 15% of 4.8 or 2.4 GHz,
- the old mode, the largest line in the start-up bench's band for the unselected mode, with the carrier's harmonics kept in (an upper bound, because the high mode can sit within two bins of twice the low carrier),
- the strongest line from 1.0 to 6.5 GHz, and the tank swing,
- the tail bias (bias_n) over the 20 ns before the write and over the read window.

The new mode counts as established when the strongest line is its carrier, at least two bins inside the carrier band, and the tank swings at least 0.1 Vppd.

| Corner | Write | Before the write | New mode | Old mode, bound | Suppression | Established | Tail bias |
|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | low to high | 2.45 GHz, -1.4 dBV | 5.00 GHz, -15.1 dBV, 0.36 Vppd | -116.4 dBV | 101.3 dB | yes | 0.824 to 0.717 V |
| tt_27c_1v80 | high to low | 4.80 GHz, -1.3 dBV | 2.57 GHz, -5.9 dBV, 1.15 Vppd | -77.1 dBV | 71.1 dB | yes | 0.824 to 0.770 V |
| ss_125c_1v71 | low to high | 2.35 GHz, -0.7 dBV | 4.80 GHz, -11.4 dBV, 0.56 Vppd | -105.7 dBV | 94.3 dB | yes | 0.825 to 0.724 V |
| ss_125c_1v71 | high to low | 4.70 GHz, -2.7 dBV | 2.40 GHz, -2.7 dBV, 1.52 Vppd | -74.8 dBV | 72.0 dB | yes | 0.824 to 0.775 V |
| ff_m40c_1v89 | low to high | 2.55 GHz, -1.1 dBV | none, -248.6 dBV, tank silent | -257.1 dBV | 8.5 dB, both at the numerical floor | no | 0.824 to 0.694 V |
| ff_m40c_1v89 | high to low | 5.00 GHz, 0.0 dBV | strongest line 2.83 GHz, -8.9 dBV, 0.73 Vppd | -74.4 dBV | 19.3 dB as read, 65.5 dB to the 2.83 GHz line | no | 0.824 to 0.763 V |

Runs: `signoff sim benches/blocks.toml mode_change --corner CORNER`, schematic, bench of commit d0a3174. The CPU (ngspice's analysis time for both runs, on one core with five to seven other simulations on the 8-core machine) was 359.5 s at tt_27c_1v80, 341.0 s at ss_125c_1v71 and 356.2 s at ff_m40c_1v89. The first mode is read over 20 ns (50 MHz bins), the rest over 30 ns (33 MHz bins). A line between two bins reads up to 1.4 dB low.

The old mode is at least 65 dB down wherever the tank runs, so it never holds against the new one. The new mode is established at tt and ss in both directions, and not at ff_m40c_1v89. At tt and ss a write to high leaves it at a third to a fifth of the first mode's amplitude, and the low mode at tt runs at 2.57 GHz, near the top of the low band. At ff_m40c_1v89 a write to high stops the tank, and a write to low leaves the low mode at 2.83 GHz, outside its carrier band, at 0.73 Vppd. In the ff high-to-low run the script's new carrier is the edge of the carrier band (-55.2 dBV at 2.73 GHz), so the table gives the strongest line and both suppressions.

The cause is the tail bias. The newly selected coupling tail (M10 or M11) has its gate at 0 V until the write connects it to bias_n. Once the enable hold has ended, bias_n is fed only through the 4.0 Mohm tail bias filter, so the gate charge comes out of the filter's 4.4 pF and the tail bias falls by 50 to 130 mV. The filter recharges it with a time constant of about 18 us, far beyond these runs. The low-to-high write pulls bias_n down further than the high-to-low write at every corner. Development runs of the same deck that ended at 400 ns, and so differed only in the simulator's time steps, read 0.80 Vppd at ss (low to high) and 2.75 GHz at ff (high to low). The figures after a write therefore move by that much from run to run, and the conclusions do not.

The design review's case wrote the mode at 60 ns, inside the hold. Development runs of this deck with that timing (commit 8a0a718) came close to the review's ss figures, but at ff_m40c_1v89, where the hold ends shortly after such a write, the new mode already came up at 40 to 50% of the swing of a start from rest, at 5.30 and 2.83 GHz. The earlier ss and ff rows of this note came from a scratch copy with that timing, so they stood for a write inside the hold only.

The core must therefore be turned off for every mode write, as the controller does. The model's oscillator hands over to the new mode startup_s after a write with the core running (logic bench case mode_switch_running), and does not model the lower swing or the stop at ff, which the controller never meets.

## Enable

The controller enables the core in START with the bias already on, vi and vp held at vcm and the bank at code 4. START lasts 0.31 us, and the band search counts only after it, so the carrier must have settled by then. The rows high_enable_settle and low_enable_settle allow 250 ns.

`benches/enable.sp` is the start-up deck at code 4 without the kick. The bias cell is at its operating point, cml_out drives 150 fF per side, the divider and tspc_div2 load the tank and fb as in the start-up bench, and en_vco rises in 100 ps at t = 0 with the core at rest. Each mode runs for 300 ns with trap integration and 4 ps (high mode) or 8 ps (low mode) steps, 50 a cycle up to 5.0 and 2.5 GHz. The tank starts without a kick and reaches a tenth of its final swing 21 to 23 ns after en_vco at the signoff corners. Code 4 is the only code at which the core leaves rest in normal operation; every other code is reached by a bank step with the core running.

`benches/enable_settle.py` finds the rising zero crossings of v(a_p) - v(a_n) and counts the carrier over 5 ns centred on each one. The settled frequency is the count over the last 50 ns, and the settling time is the centre of the last window more than 0.3% from it. 300 ns leaves that 50 ns stretch after a settling time up to the 250 ns limit. The script fails a run

- whose swing over the last 50 ns is under 0.1 Vppd (the oscillator does not start),
- whose carrier leaves the band inside the last 50 ns, or whose two 25 ns halves of it differ by more than 0.05% (no settled stretch),
- whose carrier lies more than 15% from 4.8 or 2.4 GHz (wrong mode), or
- whose steps give fewer than 50 a cycle of the settled carrier.

| Mode | Code | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | ss_m40c_1v71 (crossing) |
|---|---|---|---|---|---|
| high | 4 | 4.661 GHz, 104.7 ns | 4.515 GHz, 96.7 ns | 4.856 GHz, 80.7 ns | 4.861 GHz, 127.8 ns |
| low | 4 | 2.359 GHz, 94.2 ns | 2.267 GHz, 85.6 ns | 2.482 GHz, 72.5 ns | 2.470 GHz, 177.6 ns |
| CPU | | 4.7 min | 4.5 min | 4.9 min | 4.4 min |

Runs: `signoff sim signoff/spectrumpair.toml enable --corner CORNER` and `signoff sim benches/crossings.toml enable --corner ss_m40c_1v71`, schematic, benches of commit 581a76a (at ss_125c_1v71 and ff_m40c_1v89 with the post script of commit 1554bda, which prints the same figures). The CPU is as for the start-up bench. The drift between the halves of the last 50 ns is at most 0.003% at the signoff corners and 0.024% at the crossing. Once the tank swings, the carrier lies 4 to 6% above its final frequency and falls with a time constant of 25 to 30 ns. We take that for the recovery of the varactor references (note "vco_core: enable from rest drags the varactor references down"), which these runs do not record. At the crossing the tank reaches a tenth of its swing only 42 to 52 ns after en_vco, and the low mode settles last, 72 ns inside the limit. The settled frequencies are at vi = vcm.

## Schematics

The schematic is drawn as a circuit diagram (review finding F8): signal path left to right, vdd at the top and vss at the bottom, wires inside the cell, and labels only for ports, bulk ties and the few nets that would cross the drawing. Nets that a bench, script or note names keep their names. We compared the redrawn netlist with the one of commit c38faf6, before the redraw, by netgen (`scripts/schematic_compare.sh CELL c38faf6`, run at commit d6921ea): the same devices, sizes, connections and port order.

The varactor gates, the bank nodes and the start-up tail nodes are now unnamed wires (netN in the netlist), because nothing probes them by name. The noise budget finds the varactor gates by their connections.

| Cell | Devices | netgen against c38faf6 |
|---|---|---|
| vco_core | 172 | circuits match uniquely, no property errors |
