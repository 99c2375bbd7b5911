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
| secondary | 400/1 um nfet_01v8 pair, 200 ohm per side to vdd | |
| bank | 3 bits, 52/104/208 fF on A and 9.5/19/38 fF on B | step about 1.7% |

Each coil is a pi model with a skin-effect branch. Its Q equals `coil_q` at both carriers within 3%, and its oxide capacitance scales with `coil_cox`.

The two modes select as follows:

- The secondary resonates near the unwanted mode. With the varactor inverted (high mode, mode_b low) it is 1.0 pF across L_2 and resonates near 2.1 GHz, which damps the in-phase mode and shortens L_A at 4.8 GHz. Depleted (low mode) it is 0.27 pF and resonates near 4 GHz, which damps the antiphase mode and lengthens L_A at 2.4 GHz. This follows the switching-varactor approach of "A Dual-Resonant Mode 10/22-GHz VCO With a ...", section III-C, with its sizing argument of section IV.
- A mode-steered coupling pair from tank A into tank B supplies most of the selectivity. The straight pair (gate a_p, drain b_p) is a negative conductance for the antiphase mode and a positive one for the in-phase mode. The crossed pair does the opposite. The mode bit steers the tail bias to one pair's tail transistor, so the switches act on gate voltages and never on the tank.

The secondary alone does not select the high mode. With the coupling pair's gm taken out of the same measured tank, the unwanted mode needs only 0.45 to 0.66 times the wanted mode's start-up conductance in the high-mode state, and 0.97 to 1.09 times in the low-mode state (tank bench, `alone_ratio` figures). The coupling pair raises that to 4.6 or more.

## Tank bench

`benches/tank.sp` biases the core and measures the odd-mode two-port impedance of tanks A and B from 1 to 8 GHz. `benches/tank_modes.py` takes the pairs' measured gm out of it, which leaves the passive tank with the devices' capacitance and output conductance. It then finds every mode where an eigenvalue of Z G is real and positive, and prints each mode's small-signal loop gain at the bias point's gm. The sweep covers both secondary states, codes 0 and 7, and coil_q 10 and 12 at each corner.

| Corner | State | Wanted mode, GHz | Wanted loop gain | Worst unwanted loop gain | Threshold ratio | Secondary alone |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | high | 4.38 to 4.96 | 2.54 to 3.18 | 0.66 | 4.8 | 0.52 to 0.60 |
| tt_27c_1v80 | low | 2.24 to 2.49 | 3.39 to 3.61 | 0.41 | 8.7 | 1.01 to 1.03 |
| ss_125c_1v71 | high | 4.22 to 4.83 | 2.08 to 2.87 | 0.61 | 4.6 | 0.45 to 0.55 |
| ss_125c_1v71 | low | 2.17 to 2.44 | 3.42 to 3.58 | 0.37 | 9.4 | 1.07 to 1.09 |
| ff_m40c_1v89 | high | 4.62 to 5.20 | 2.80 to 3.29 | 0.68 | 4.8 | 0.59 to 0.66 |
| ff_m40c_1v89 | low | 2.34 to 2.57 | 3.18 to 3.40 | 0.46 | 7.1 | 0.97 to 1.00 |

Run: `signoff sim signoff/spectrumpair.toml tank --corner CORNER`, schematic. The frequencies are small-signal at vi = vp = 0.9 V. In the whole loop with the oscillator settled they come within about 1% of these.

The ratio is the start-up conductance of the easiest unwanted mode over the wanted one's, which is the budget of at least 2.5. The wanted loop gain is at least 2.0 and every unwanted one at most 0.8 at every corner, code and coil Q.

## Devices and bias

| Device | Size | Reason |
|---|---|---|
| PMOS pair | pfet_01v8_lvt 130/0.35 | \|VGS\| 0.68 V at ss_125c_1v71, so the tails keep 0.30 V |
| NMOS pair | nfet_01v8_lvt 28/0.15 | gm about 0.75 of the PMOS pair's. Above that the tank B mode near 3 GHz starts in the high state |
| coupling pairs | nfet_01v8_lvt 70/0.15 each | gm about 2.2 times the PMOS pair's |
| tails | nfet_01v8 L 0.25, 36x and 120x the 25 uA input diode | short L keeps the bias node fast, so the core starts within 20 ns |

The headroom sum \|VGS,P\| + VGS,N + VDS,tail was 0.68 + 0.73 + 0.30 V at ss_125c_1v71 with the first tail sizes. The tails have since grown by a quarter, which the operating point has not been reread for.

## Tuning

The tuning varactors are nfet_01v8 devices with S/D on the control node. Each gate is AC coupled to the tank through a MIM capacitor four times its size and biased through 80 kohm from one of two references, var_g1 (1.28 V at tt) and var_g2 (1.59 V). The references are the bias current through res_high_po into an nfet diode, so they follow the varactors' threshold and not vdd or the tank's DC level. A supply step then moves the varactor bias by nothing but the diode's own change, and the tuning stays where the band search left it.

The gate bias settles with a time constant of about 50 ns. A first version with 230 kohm took over 150 ns, so the frequency drifted by several percent after every enable and the start-up bench read the bands 4% high (doc/failures/vco_core-varactor-bias-settling.md).

The integral input vi drives three groups: vi against var_g1, vi against var_g2, and vi shifted down one VGS by a follower against var_g1. Their C-V steps are centred near vi = 0.6, 0.9 and 1.2 V. The proportional input vp drives one group against var_g2, centred at vcm. All groups sit on both tanks in the ratio C_B/C_A, as does the bank, so both modes move by the same fraction.

In oscillation at code 1 in the high mode, vi from 0.8 to 1.0 V moves the carrier by 380 MHz/V, and 4.80 GHz is reached at vi = 0.716 V (lock bench calibration, tt_27c_1v80). Kvi over the whole vi range, its local slope and Kvp are measured by the model bench, which is not built yet.

## Start-up

`benches/startup.sp` starts bias, oscillator, cml_out and divider from enable in each mode at codes 0 and 7. After 30 ns a 20 ps current kick gives both modes the same amplitude (tank A twice tank B, as the mode shapes add). The post script `benches/startup_spectrum.py` reads the spectrum of v(a_p) - v(a_n) from 50 to 80 ns and compares the unselected mode with the selected carrier, away from the carrier's harmonics.

| Corner | High mode, codes 0 / 7 | Unselected mode, high | Low mode, codes 0 / 7 | Unselected mode, low | fb edges, tail off |
|---|---|---|---|---|---|
| tt_27c_1v80 | 5.17 / 4.57 GHz | -91.9 dBc | 2.50 / 2.30 GHz | -89.4 dBc | 0 |
| ss_125c_1v71 | 5.03 / 4.43 GHz | -70.9 dBc | 2.43 / 2.20 GHz | -84.1 dBc | 0 |
| ff_m40c_1v89 | 5.30 / 4.73 GHz | -93.6 dBc | 2.60 / 2.37 GHz | -86.1 dBc | 0 |

Run: `signoff sim signoff/spectrumpair.toml startup --corner CORNER`, schematic, with vi = vp = vcm. The carrier frequencies are read 50 to 80 ns after enable, while the varactor gates are still recovering from the enable step (doc/failures/vco_core-enable-drags-references.md), so they sit 3 to 4% above the settled tuning. The bands themselves are judged by the model bench, which is not built yet.
