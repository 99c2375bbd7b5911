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

With the core left enabled, a write to mode must hand the tank over to the newly selected mode. The case is the start-up deck at code 2 without the kick, with the mode bit (and the divider's ext) changed at 60 ns while the first mode runs, and the spectrum read from 110 to 140 ns, 50 to 80 ns after the write. The old mode's level is the largest line in its search band, so it is an upper bound.

| Corner | Low to high: new carrier | old mode | High to low: new carrier | old mode |
|---|---|---|---|---|
| tt_27c_1v80 | -0.3 dBV | -114.5 dBV | +1.1 dBV | -74.0 dBV |
| ss_125c_1v71 | -1.8 dBV at 4.73 GHz | -94.4 dBV | +0.7 dBV at 2.30 GHz | -99.4 dBV |
| ff_m40c_1v89 | -0.7 dBV at 5.03 GHz | -84.1 dBV | +0.1 dBV at 2.43 GHz | -93.0 dBV |

The tt row was read 70 ns after the write, with the core as it was before the reference ladder change ("Design review of the architecture", section "Review of the first loop", F10). The ss and ff rows are from a scratch copy of the start-up deck with the present core, not kept. The newly selected mode is established and the old one is at least 74 dB down in every case, so the sequencer may keep the core enabled across a mode write.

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
