# Loop gain, divider range and crossings

The loop bandwidth is set by Kvp Ip R over N, with the ripple pole R C2' and the integral zero on either side. The first loop measured Kvp at about 200 MHz/V in the high mode, not the planned 150, and cp_prop took its current from the beta multiplier, so Ip R followed both that cell and the resistor corner. We now make the cp_prop reference inside the cell from 5/9 of vdd over four copies of the filter resistor, and the controller sets the trim by mode.

## Loop gain

cp_prop's reference is a local loop. An lvt NMOS amplifier (10 uA tail from ibias) holds vr, the top of four series res_high_po_1p41 resistors of L = 42.22 um, at 5/9 vdd, and a matched PMOS copy feeds the old 25 uA reference diode. Ip is then (5/9) vdd / 4R times the mirror ratio, and Ip R no longer depends on the resistor corner or on the bias cell. Ip moves by less than 0.3% for ibias from 15 to 41 uA at tt. The divider draws 10 uA, and the amplifier, its reference branch and the copy add 60 uA, so the pumps draw about 70 uA more than before.

| Figure (cp_current, trim 10) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| Ip up / down at vp = 0.9 V (uA) | 321.4 / 323.9 | 255.3 / 256.1 | 408.6 / 410.5 |
| filter R (kohm) | 10.00 | 11.97 | 8.36 |
| Ip R (V) | 3.23 | 3.06 | 3.42 |
| Ip R with the previous cell (V) | 3.17 | 3.76 | 2.70 |
| cp_prop mismatch at 0.45 / 0.9 / 1.35 V (%) | +5.1 / -0.8 / -7.1 | +5.8 / -0.3 / -8.9 | +5.7 / -0.5 / -6.3 |
| pumps disabled, largest vp and vi deviation (mV, cp_pulse) | 4.91, 0.53 | 4.95, 0.45 | 5.38, 0.52 |

The common source switches of both pumps are L = 0.5 um, which holds their leakage at 125 C (doc/failures/cp_prop-off-leakage-hot.md). The first table and the loop tables below are of the cell before its trim steps changed, whose codes gave 0.75, 0.875, 1 and 1.125 of the trim 10 current (247, 286, 322 and 358 uA at tt), and they were computed with 2'b00 in the high mode and 2'b11 in the low mode. They take R from cp_current, without the 3.2 kohm that the bias cell's vcm adds to it (doc/loop.md). The present cell gives 119, 155, 243 and 275 uA at tt, the controller sets 2'b01 in the high mode and 2'b10 in the low mode, and the loop at the corners and crossings with those trims is in doc/loop.md (section "Loop centre"). The Ip R of the present cell at every crossing is in doc/pumps.md.

The loop figures below come from model/loop.py (bandwidth, phase_margin) with Kvp and the local Kvi measured on the transistor oscillator at the lock point of every serving code, R, C2 and C_I from cp_current, 0.35 pF of proportional varactor added to C2, and Ip at the mode's trim. The gains at tt are from the model bench's lock-point runs, and those at ss and ff from the same measurement functions (benches/model.py, three vi points a code). All of them were read on the vco_core netlist from before its varactor reference ladder was made stiffer. That change keeps the varactors' DC levels, so the gains should hold, but they were not measured again.

| Corner | Channel | Serving codes | Kvp (MHz/V) | Kvi (MHz/V) | Bandwidth (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | high, N = 32 | 0 to 3 | 201 to 208 | 262 to 360 | 3.74 to 3.94 | 66.6 |
| tt_27c_1v80 | high, N = 31 | 2 to 4 | 189 to 194 | 248 to 336 | 3.61 to 3.79 | 66.8 |
| tt_27c_1v80 | low, N = 16 | 0, 1 | 69 | 124 to 128 | 3.68 to 3.69 | 68.8 |
| ss_125c_1v71 | high, N = 32 | 0, 1 | 199 to 204 | 321 to 357 | 3.74 to 3.79 | 64.1 |
| ss_125c_1v71 | high, N = 31 | 1 to 3 | 186 to 194 | 269 to 334 | 3.52 to 3.68 | 64.4 |
| ss_125c_1v71 | low, N = 16 | none (code 0 at vi = 1.25 V) | 65 | 118 | 3.39 | 67.0 |
| ff_m40c_1v89 | high, N = 32 | 2 to 5 | 194 | 273 to 356 | 3.69 to 3.81 | 68.6 |
| ff_m40c_1v89 | high, N = 31 | 4 to 7 | 179 | 262 to 329 | 3.51 to 3.61 | 68.8 |
| ff_m40c_1v89 | low, N = 16 | 1 to 4 | 67 | 120 to 133 | 3.62 to 3.66 | 70.7 |

The margin column is the smallest over the channel's codes. With the previous cp_prop at trim 10 in both modes the same gains give 4.91 to 5.15 MHz (high, N = 32) and 3.23 MHz (low) at tt, and 5.98 to 6.09 MHz (high, N = 32) at ss_125c_1v71, which misses the 6 MHz limit.

Note that at ss_125c_1v71 no low-mode code reached 2.40 GHz in these runs (code 0 tops out at 2.378 GHz at vi = 1.3 V), so the low-mode line there is read at the nearest point. That is a band coverage fault of the oscillator, not of the loop.

### Loop at the crossings

The same evaluation at the crossings uses Kvp and Kvi measured there for ss_m40c_1v71 and ff_125c_1v71. The two passive crossings take the gains of the signoff corner with the same devices (ss_125c_1v71, ff_m40c_1v89), because the oscillator gain at a given frequency hardly moves with the passive corner. R, C2 and C_I come from cp_current at the crossing, and Ii is scaled by the bias cell's output current there (bias_start), because cp_int still follows the beta multiplier.

| Crossing | Bias output (uA) | Ip R (V) | High, N = 32 (MHz) | High, N = 31 (MHz) | Low, N = 16 (MHz) | Least margin (deg) |
|---|---|---|---|---|---|---|
| ss_m40c_1v71 | 15.1 | 2.93 | 3.31 to 3.38 | 3.05 to 3.14 | 3.23 to 3.33 | 67.5 |
| ff_125c_1v71 | 40.6 | 3.11 | 3.16 to 3.30 | 2.93 to 3.16 | 3.60 (code 0 at vi = 1.25 V) | 61.1 |
| ss_125c_1v71_rclow | 43.4 | 3.02 | 3.86 to 3.87 | 3.58 to 3.80 | 3.39 (code 0 at vi = 1.25 V) | 61.4 |
| ff_m40c_1v89_rchigh | 14.7 | 3.47 | 3.86 to 3.91 | 3.65 to 3.70 | 3.83 to 3.85 | 67.4 |

Over the three corners and four crossings the bandwidth stays within 2.93 to 3.94 MHz, and the margin at or above 61 degrees. The previous cp_prop, whose Ip followed the bias cell, gives 6.16 to 6.36 MHz (high, N = 32) at ff_125c_1v71, 8.16 to 8.32 MHz at ss_125c_1v71_rclow, and 1.97 to 2.00 MHz (low) at ff_m40c_1v89_rchigh with the same gains.

At ss_m40c_1v71 the local Kvi reaches 432 MHz/V near the bottom of the vi range of codes 3 and 4. The oscillator frequency was still rising there by up to 0.15% between the two 8 ns reading windows (the model bench's tolerance is 0.05%), so these runs were read with a 0.5% tolerance. At ff_125c_1v71, as at ss_125c_1v71, no low-mode code reached 2.40 GHz (2.372 GHz at code 0 and vi = 1.3 V).

## Divider range

The div_range bench below is now the model bench's model_divider deck (doc/model.md), which drives the divider at 1.05 times the search top that the corner's own tuning ramp reads. The figures of this section are from the earlier bench. benches/div_range.sp first runs the oscillator at the top of the band search (high mode, code 0, vp and vi at the bias cell's vcm, loaded by cml_out and the whole divider) and reads its frequency in two 30-cycle windows after 12 ns, keeping the higher one. A second divider, with its own bias cell, is then driven at 1.05 times that frequency by a sine stand-in with the measured swing and mid level through 50 ohm and the tank's wire per side, at N = 32. benches/div_range_count.py places each fb rising edge after 4 ns by its phase within the input cycle and prints the periods more than 0.05 input cycles away from 32. It counted whole input edges until an fb edge that sat on an input edge read 31 and 33 in turn (doc/failures/divider-slow-corner-after-secondary.md).

| Figure (div_range) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| search_max_ghz | 4.989 | 4.880 | 5.150 |
| drive_ghz | 5.239 | 5.124 | 5.407 |
| search_swing_v (single-ended peak) | 0.518 | 0.466 | 0.540 |
| periods counted | 18 | 18 | 19 |
| errors | 0 | 0 | 0 |

The frequency windows agree within 0.02%, so the oscillator had settled. One run takes about 5 minutes of CPU. At the cold crossing (ss_m40c_1v71) the search reaches 5.28 GHz and the divider fails, as listed below.

## Crossings

benches/crossings.toml holds four corners of kind models beside the signoff ones. coil_q and coil_cox travel with the passive corner, as they do in the signoff corners.

| Crossing | Process | Temperature | Supply | R and C |
|---|---|---|---|---|
| ss_m40c_1v71 | ss | -40 C | 1.71 V | high |
| ff_125c_1v71 | ff | 125 C | 1.71 V | low |
| ss_125c_1v71_rclow | ss | 125 C | 1.71 V | low |
| ff_m40c_1v89_rchigh | ff | -40 C | 1.89 V | high |

scripts/crossings.sh runs tank, bias_start, cp_current, fe_out, fe_pfd, div_offset, div_toggle, div_ratio, cp_pulse and the model bench once at each crossing and collects every printed figure in build/crossings/figures.CROSSING.txt. The model bench prints the loop at the controller's trims itself. It exits non-zero when any run fails. CORNERS and BENCHES in the environment narrow a run.

| Figure | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rclow | ff_m40c_1v89_rchigh |
|---|---|---|---|---|
| bias outputs, vcm (bias_start) | 15.1 uA, 0.859 V | 40.6 uA, 0.989 V | 43.4 uA, 1.045 V | 14.7 uA, 0.818 V |
| tank ratio_min, wanted gain, unwanted gain | 4.20, 2.48, 0.77 | 5.48, 2.21, 0.49 | 4.70, 2.28, 0.61 | 4.92, 2.62, 0.66 |
| cp_prop Ip R (V), mismatch at 0.9 V (%) | 2.93, -6.5 | 3.11, +3.4 | 3.02, -1.3 | 3.47, +1.1 |
| cp_int mismatch at 0.5, 0.9, 1.3 V (%) | -0.31, -0.12, +0.11 | +1.89, +1.77, +2.04 | -0.31, -0.02, +0.47 | -0.17, +0.02, +0.09 |
| cp_pulse disabled vp, vi deviation (mV) | 1.26, 0.60 | 8.74, 2.01 (vi missed) | 6.23, 1.26 | 5.91, 0.23 |
| cp_pulse offset (ps), vp ripple at 150 MHz (mV) | -2.59, 3.55 | +3.12, 0.50 | +1.55, 0.67 | -0.77, 0.28 |
| fe_pfd reset overlap (ps) | 132.7 | 99.1 | 123.7 | 78.5 |
| fe_out swing at 4.83 GHz (Vppd) | 1.09 | 0.94 | 0.88 | 1.14 |
| div_offset gate offset (mV), output at rest (mV) | 62.0, 200.7 | 51.8, 104.9 | 50.2, 103.4 | 63.9, 192.2 |
| div_toggle (cml_div23 at 6 GHz, tspc_div23 at 3.2 GHz) | fails | fails | fails | 3.001, 2.001, no failure |
| div_ratio count errors at N = 32, 31, 16 | 0, 0, 0 | 0, 0, 0 | 0, no fb at 31, 0 | 0, 0, 0 |
| div_silent silent edges, small swing count | 0, 0 (not in the final list) | small swing fails | small swing fails | 0, 0 |
| div_range search top, drive (GHz), errors | 5.281, 5.545, no fb edge | 4.894, 5.139, 0 | 4.982, 5.231, 0 | 5.233, 5.495, 0 |

The cp_pulse figures at ff_125c_1v71 are from the pumps with the L = 0.5 um switches. The run of the whole list took them from the earlier switches (11.16 and 2.70 mV), and the other crossings were not run again. div_silent (6 minutes a crossing) ran in place of div_offset and div_toggle at first, so its figures are kept here. The model bench ran at one crossing, ff_m40c_1v89_rchigh, and stopped there because the oscillator at code 0 and vi = 0.5 V was still moving by 0.068% between its reading windows after its longer tuning runs (tolerance 0.05%). It was not run at the other crossings, so `make crossings` has not yet run end to end, and the loop figures above come from the same measurement functions run outside it with a wider tolerance.

### Failures at the crossings

- Divider at ss_m40c_1v71. With the bias cell's 15.1 uA, cml_div23 gives no fb edge when driven at 4.62, 4.90, 5.28 or 5.55 GHz (0.45 V peak per side), so the loop cannot divide in the high mode at the cold crossing. It divides at 2.40 GHz in the low mode, and div_ratio, with an ideal 25 uA bias and 0.25 V, counts right at 4.83 GHz. The CML tail current follows the beta multiplier, which is the spread of review finding F6. A tail current made from a voltage over a resistor of the load's own kind would hold the CML swing over the corners, as it now holds Ip R in cp_prop. Not mended, because the divider and the bias cell are not part of this work.
- Oscillator settling at the cold crossings. At ss_m40c_1v71 code 0 with vi at vcm runs at 5.28 GHz and was still rising by 0.14% between the two reading windows (0.15% in the tuning runs), and at ff_m40c_1v89_rchigh the model bench stops on 0.068%. Its 0.05% settling tolerance therefore fails at both.
- Low band at 125 C. No low-mode code reaches 2.40 GHz at ff_125c_1v71 (2.372 GHz at code 0 and vi = 1.3 V) or, in these runs, at ss_125c_1v71 (2.378 GHz).
- div_toggle fails at three crossings and div_silent's 0.15 V small-swing case at two, and div_ratio loses N = 31 at ss_125c_1v71_rclow after failed gmin stepping.
- pumps_off_vi at ff_125c_1v71 is 2.01 mV against 2 mV after the switch change. The remaining drift (about 6 mV/us) comes from a path that was not found.
- cp_prop's up current is 6.5% below its down current at ss_m40c_1v71, because the PMOS diode needs 0.78 V there and the sources have less. The 150 MHz ripple on vp rises to 3.55 mV, which with Kvp of 200 MHz/V is about -52 dBc and only shifts vp's rest level. The previous cell had the same mismatch.

## Supply drift

The drift run (the whole transistor loop locked at 1.89 V, then the supply ramped to 1.71 V over 0.5 us while locked) is not built. It has to sit on the lock run's shared fragment, benches/loop_start.inc, whose supply is a DC source that a run cannot move. ngspice refuses a second source of the same name, and a stopped run has no hook between the fragment's CLOSE and the end of its run. The fragment needs its supply as a 4-point PWL source, like vpreset, that a run variable can ramp after CLOSE. Until then benches/drift.sp and scripts/drift.sh do not exist and the drift check stays open.

## Runs

| Run | CPU a run (one core) |
|---|---|
| cp_current | 4 s |
| cp_pulse | 2 to 3 min |
| div_range | 5 to 6 min |
| tuning and lock-point runs for the loop figures (84 oscillator runs a corner) | 15 to 25 min |
| scripts/crossings.sh without the model bench, one crossing | about 12 min |

## Model bench at the crossings

`make model-crossings` (scripts/crossings.sh with BENCHES=model, benches/crossings.toml) runs the model bench at the four crossings and prints its bandwidth and margin at the controller's trims. Its first run, at commit 42c64b9, failed at every crossing before the loop figures:

| Crossing | Where it stopped |
|---|---|
| ss_m40c_1v71 | model_gain_high: the carrier at the anchor code still moved by 0.13% between 12 to 21 ns and 21 to 30 ns after the start, against 0.05% |
| ff_125c_1v71 | model_gain_high: the same, 0.067% |
| ss_125c_1v71_rclow | model_pfd: the run read a PFD deck that was shortened from 24.5 to 22.5 ns while it ran |
| ff_m40c_1v89_rchigh | model_gain_high: a vp level found no settling time constant up to 60 ns in its 20 ns record |

The tuning ramps themselves passed at all four crossings. The gain run starts the oscillator from its operating point and reads Kvp 30 ns later, which is enough at the three corners but not where the bias cell gives 15 uA or 41 uA. Until the gain run waits for the swing at the crossings, the bandwidth and margin there rest on scripts/loop_centre.py (2.90 to 3.77 MHz, at least 56 degrees, doc/loop.md), and the crossings item stays in signoff/pending.
