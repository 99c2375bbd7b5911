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

The figures of this section come from DC pump currents. The model bench's own loop figures at the crossings, on the measured charge slopes, are in section "Model bench at the crossings".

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

Every block figure below is from one run of scripts/crossings.sh at each crossing with the model bench left out, at commit dd43dae (`signoff sim benches/crossings.toml BENCH --corner CROSSING`, nice 5, beside other simulations). The divider row at the foot is the model bench's own (section "Model bench at the crossings").

| Figure | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rclow | ff_m40c_1v89_rchigh |
|---|---|---|---|---|
| bias outputs, vcm (bias_start) | 15.1 uA, 0.859 V | 40.6 uA, 0.989 V | 43.4 uA, 1.045 V | 14.7 uA, 0.818 V |
| tank ratio_min, wanted gain, unwanted gain | 4.65, 2.49, 0.70 | 6.01, 2.19, 0.44 | 5.20, 2.28, 0.55 | 5.34, 2.61, 0.60 |
| filter R (kohm), cp_prop Ip R at 2'b10 (V) | 10.98, 2.22 | 9.11, 2.33 | 8.97, 2.28 | 11.15, 2.59 |
| cp_prop mismatch at 0.9 V (%) | -2.2 | +5.6 | +1.6 | +4.1 |
| cp_int mismatch at 0.5, 0.9, 1.3 V (%) | -0.35, -0.18, +0.03 | +1.83, +1.67, +1.89 | -0.34, -0.06, +0.41 | -0.20, -0.03, +0.04 |
| cp_pulse disabled vp, vi deviation (mV) | 1.24, 0.59 | 7.99, 1.995 | 6.40, 1.23 | 5.14, 0.23 |
| cp_pulse offset (ps), vp ripple at 150 MHz (mV) | -3.09, 5.34 | +3.34, 0.84 | +1.19, 0.18 | -0.81, 0.83 |
| fe_pfd reset overlap (ps) | 119.5 | 90.1 | 113.1 | 68.7 |
| fe_out swing at 4.83 GHz (Vppd) | 1.09 | 0.94 | 0.88 | 1.14 |
| div_offset gate offset (mV), output at rest (mV) | 62.0, 200.7 | 51.8, 104.9 | 50.2, 103.4 | 63.9, 192.2 |
| div_toggle, cml_div23 at 6 GHz set to 3 and 2 | 3.002, no output | 2.665, no output | 2.003, no output | 3.001, 2.001 |
| div_toggle, tspc_div23 at 3.2 GHz set to 3 and 2 | no output | 3.000, 2.000 | no output | 3.000, 2.000 |
| div_ratio count errors at N = 32, 31, 16 | 0, 0, 0 | 0, 0, 0 | 0, no fb at 31, 0 | 0, 0, 0 |
| divider at 1.05 times the search top (model bench) | no fb edge at 5.49 GHz | 0 errors at 5.09 GHz | 0 errors at 5.18 GHz | 0 errors at 5.45 GHz |
| CPU of the block benches (min) | 3.5 | 3.7 | 3.5 | 3.4 |

The four rows that benches/crossings.toml holds at the crossings read as follows. tank_mode_ratio (at least 2.5) and pumps_off_vp (at most 10 mV) are met at all four. pumps_off_vi (at most 2 mV) is met at all four, at ff_125c_1v71 by 0.005 mV. divider_range is met at three and not measured at ss_m40c_1v71, where the divider gives no fb edge. div_silent is no longer in the list, and its figures from the earlier run were 0 silent edges at ss_m40c_1v71 and ff_m40c_1v89_rchigh, with its 0.15 V small-swing case failing at ff_125c_1v71 and ss_125c_1v71_rclow.

### Failures at the crossings

None of these could be mended within the model bench and its scripts, because they sit in the divider, the bias cell, the phase window and the front end. Each stands in signoff/pending on a line of its own.

- Divider at ss_m40c_1v71 (crossing_divider_cold). With the bias cell's 15.1 uA, cml_div23 gives no fb edge at 5.49 GHz with the tank's 0.44 V swing in the model bench, and earlier runs found none at 4.62, 4.90 and 5.28 GHz either, so the loop cannot divide in the high mode at the cold crossing. div_ratio, with its own 25 uA bias and 0.25 V drive, counts right there. The CML tail current follows the beta multiplier, which is the spread of design review finding F6. A tail made from a voltage over a resistor of the load's own kind would hold the CML swing, as it now holds Ip R in cp_prop.
- div_toggle at three crossings (crossing_div_toggle). cml_div23 set to 2 at 6 GHz gives no output at three crossings, and set to 3 it counts 2.665 at ff_125c_1v71 and 2.003 at ss_125c_1v71_rclow. The converter loses the 3.2 GHz square waves of the TSPC cases at ss_m40c_1v71 and ss_125c_1v71_rclow. 6 GHz lies above the search top at every crossing (at most 5.23 GHz), and the model bench's divider run passes at three crossings, so these are margin failures of the bench's fixed 6 GHz drive.
- div_ratio at ss_125c_1v71_rclow (crossing_div_ratio_rclow). The N = 31 run gives no fb edge after failed gmin stepping, as in the earlier run. N = 32 and 16 count right, and the model bench's divider run there counts 32 without error.
- Lock window at the passive crossings (crossing_lock_window). The model bench reads the window cell's trips at 208 ps late and 182 ps early at ff_m40c_1v89_rchigh, and 103 ps late and 22.5 ps early at ss_125c_1v71_rclow, against a 100 ps design window (133.6 and 91.4 ps at tt). This is design review finding G4 at the crossings.
- The bandwidth and margin on the measured charge slopes miss at every crossing, as at the corners (high_bandwidth and the rows after it in signoff/pending).

The earlier failures that did not return in these runs are the low band at 125 C (the low mode now reaches 2.464 GHz at ff_125c_1v71 and 2.505 GHz at ss_125c_1v71_rclow) and the oscillator settling in the gain runs.

## Model bench at the crossings

`make model-crossings` runs the model bench at the four crossings (scripts/crossings.sh with BENCHES=model on benches/crossings.toml) and copies the fit at ff_125c_1v71 into model/params_ff_125c_1v71.txt. Its first run, at commit 42c64b9, stopped at every crossing before the loop figures:

| Crossing | Where the run of commit 42c64b9 stopped |
|---|---|
| ss_m40c_1v71 | model_gain_high: the carrier at the anchor code still moved by 0.13% between 12 to 21 ns and 21 to 30 ns after the start, against 0.05% |
| ff_125c_1v71 | model_gain_high: the same, 0.067% |
| ss_125c_1v71_rclow | model_pfd: the run read a PFD deck that was shortened from 24.5 to 22.5 ns while it ran |
| ff_m40c_1v89_rchigh | model_gain_high: a vp level found no settling time constant up to 60 ns in its 20 ns record |

### Why the gain runs did not settle

The gain run starts the oscillator from its operating point and steps vp 30 ns later (40 ns in the low mode). To see what moves, we ran the high-mode transient at the N = 32 anchor for 260 ns (vp at vcm for 100 ns, then 80 ns at each level) at three crossings, read by the bench's own functions from a scratch driver at commit ee09f61 (not kept):

| Crossing | Carrier after the start | Window step at 30 ns | After a vp step |
|---|---|---|---|
| ss_m40c_1v71 | rises from 4.747 to 4.790 GHz by 96 ns while the swing falls from 1.52 to 1.30 Vpp, with about 50 ns | 0.13% | a jump within 3 ns, then the same slow creep at both levels |
| ff_125c_1v71 | falls from 4.818 to 4.801 GHz, with about 10 ns | 0.067% | 8 to 11 ns |
| ff_m40c_1v89_rchigh | rises from 4.779 to 4.797 GHz, with about 20 ns | 0.049% | 14 to 20 ns |

The criterion was not too tight. The swing, set by the bias cell's 15 uA or 41 uA, had not settled when the steps began, so the creep ran through the levels. At the cold crossing it is also the only slow part left after a step, so the exponential fit of a level finds no time constant. We therefore did not widen the tolerance. The bench now repeats a gain run whose checks fail, once, with a longer hold before the steps, read from the creep's own decay in the first run (Model, section "Gains, divider and blocks"). At the three corners the first run passes, so nothing changes there.

### Results

Every run is `signoff sim benches/crossings.toml model --corner CROSSING` through scripts/crossings.sh at nice 5 beside other simulations. CPU is the bench's own cpu_s on one core.

| Figure | ss_m40c_1v71 | ff_125c_1v71 | ss_125c_1v71_rclow | ff_m40c_1v89_rchigh |
|---|---|---|---|---|
| Commit | 11db478 | dd43dae | dd43dae | dd43dae |
| High band (GHz) | 4.398 to 5.385 | 4.306 to 4.951 | 4.347 to 5.015 | 4.354 to 5.360 |
| Low band (GHz) | 2.270 to 2.697 | 2.197 to 2.464 | 2.230 to 2.505 | 2.263 to 2.735 |
| Hold before the vp steps, high and low (ns) | 140 and 175, both repeated | 60 (repeated) and 40 | 30 and 40 | 30 and 40 |
| Kvp at N = 32, N = 31 and N = 16 (MHz/V) | 174, 151, 73.3 | 173.7, 161.1, 71.9 | 172.2, 159.4, 67.2 | 244.8, 217.4, 91.2 |
| Divider at 1.05 times the search top | no fb edge at 5.49 GHz | 0 errors at 5.09 GHz | 0 errors at 5.18 GHz | 0 errors at 5.45 GHz |
| Lock window, late and early (ps) | not reached | 103.1, 46.9 | 103.4, 22.5 | 208.1, 181.9 |
| charge_slope_ratio | not reached | 3.15 | 3.31 | 3.53 |
| High mode bandwidth (MHz), margin (deg) | not reached | 8.98, 48.6 | 9.18, 49.1 | 11.24, 36.2 |
| Low mode bandwidth (MHz), margin (deg) | not reached | 10.38, 46.8 | 9.92, 49.2 | 12.64, 32.4 |
| Cold starts, N = 32, 16, 31 (us) | not reached | 14.43 each | 14.43 each | 14.43 each |
| CPU (min) | not printed (6.7 min of wall time to the stop) | 8.3 (the repeat 0.9 of it) | 7.6 | 8.0 |

The Kvp figures at ss_m40c_1v71 were read from that run's two repeated gain records by the bench's own functions, because the bench stops before it prints them. At ff_m40c_1v89_rchigh the first gain run now passes. The window step there was 0.049% in the runs above, and the levels fit with 16 ns, so the repeat was not needed at this commit.

The bandwidth and margin are on the measured charge slopes, as at the three corners, and they miss 2 to 6 MHz and 50 degrees at every crossing where they were read, for the cause that signoff/pending gives under high_bandwidth (the front end delivers 3.1 to 3.6 times the pumps' DC charge near lock). The cold starts lock at every crossing where the bench reached them. Where the model bench stops at ss_m40c_1v71 is a block failure (the divider, listed below), so the bandwidth, margin and cold start there are not measured.

### CPU at the signoff corners

The change touches only the gain runs, and a repeat runs only where the first run fails. The two tt runs below ran side by side on the same machine, from clean worktrees of the commit before the change and of the change.

| Run | Commit | model_gain_high (s) | model_gain_low (s) | Bench cpu_s (s) | Kvp at N = 32, 31, 16 (MHz/V) |
|---|---|---|---|---|---|
| tt_27c_1v80, before | ee09f61 | 37.1 | 12.8 | 711.5 | 223.1, 205.1, 73.08 |
| tt_27c_1v80, after | dd43dae | 38.1 | 12.6 | 712.8 | 223.1, 205.1, 73.08 |
| ff_m40c_1v89, after | dd43dae | 37.4 | 12.8 | 444.5 | 211.7, 194.5, 73.16 |
| ss_125c_1v71, after | dd43dae | 37.1 | 13.2 | 442.7 | 212.5, 201.9, 71.29 |

No repeat ran at the signoff corners, and every printed figure at tt is the same before and after. The bench stays within its 28-minute cap.

## Temperature and supply drift

A part calibrates once, at whatever temperature and supply it starts at, and keeps its band code in TRACK. `make drift` checks on the fitted model whether that code still serves at the other end of the ranges. benches/drift_tb.sv runs the controller RTL in the real-number model on one fitted file, from reset through the band search to lock, and holds lock for 400 reference cycles. It then makes every block model read a second fitted file while the loop runs, and runs 20 us more. scripts/drift.py runs it for N = 32, N = 31 and N = 16 and prints, for each, the band before and after, vi before and at the end, the lowest and highest vi, whether lock fell on the way (lol) and how long it stayed low, and when vi first left cp_int's working range of 0.5 to 1.3 V.

The second file is loaded in one of two ways:

- in one step, which the loop sees as a frequency step of a few percent,
- as a ramp through 40 files 500 ns apart, each a blend of the two fits (every scalar and every table point moved linearly, on the first file's points), so that the loop tracks it as it would a slow drift. The ramp assumes that every fitted value moves linearly between the two ends.

The pair that one part can see is the ff part at -40 C and 1.89 V (model/params_ff_m40c_1v89.txt) and at 125 C and 1.71 V (model/params_ff_125c_1v71.txt), both with low R and C, both from the model bench at dd43dae. The ss part cannot be run the same way, because the model bench stops at the divider at ss_m40c_1v71 and writes no file there (the divider fails there in the high mode on transistors too). As a wider bound we also ran the signoff corners ss_125c_1v71 (model/params_ss.txt, model bench at d9bfc9f) and ff_m40c_1v89, which no single part spans. Every run below is `make drift` at commit 6a84aa1 (Icarus, 6.2 CPU-minutes for all 24 runs).

| From, to | Load | N | Band | vi before, at the end (V) | Lock at the end, lol | vi left 0.5 to 1.3 V |
|---|---|---|---|---|---|---|
| ff -40 C 1.89 V, ff 125 C 1.71 V | step | 32 | 4 | 0.917, 1.784 | 1, 1 (1.4 us unlocked) | 0.19 us after the step |
| | step | 31 | 6 | 0.888, 1.729 | 1, 1 (1.5 us) | 0.22 us |
| | step | 16 | 6 | 0.870, 1.8 (rail) | 0, 1 | 0.16 us |
| | ramp | 32 | 4 | 0.917, 1.784 | 1, 0 | 48% of the way |
| | ramp | 31 | 6 | 0.888, 1.729 | 1, 0 | 53% |
| | ramp | 16 | 6 | 0.870, 1.8 (rail) | 0, 1 | 38% |
| ff 125 C 1.71 V, ff -40 C 1.89 V | step | 32 | 1 | 1.058, 0.312 | 1, 1 (1.9 us) | 0.38 us |
| | step | 31 | 3 | 1.005, 0.289 | 1, 1 (2.1 us) | 0.42 us |
| | step | 16 | 1 | 1.058, 0 (rail) | 0, 1 | 0.32 us |
| | ramp | 32 | 1 | 1.058, 0.312 | 1, 0 | 70% |
| | ramp | 31 | 3 | 1.005, 0.289 | 1, 0 | 65% |
| | ramp | 16 | 1 | 1.058, 0 (rail) | 0, 1 | 38% |
| ss 125 C 1.71 V, ff -40 C 1.89 V | ramp | 32, 31, 16 | 0, 2, 0 | 0.850, 0.924, 0.897 to 0.124, 0.069, 0 | 1, 1, 0 | 43%, 46%, 26% |
| ff -40 C 1.89 V, ss 125 C 1.71 V | ramp | 32, 31, 16 | 4, 6, 6 | 0.917, 0.888, 0.870 to 1.8 each | 0 each | 37%, 36%, 28% |

The steps of the wider pair end as its ramps do, with lock lost on the way. No assertion fired in any run, and the controller stayed in TRACK with its band in every run.

The band code that the search picks at one end of the ff part's range does not serve the other end. In every run vi leaves 0.5 to 1.3 V, in the low mode about 38% of the way along the ramp and in the high mode after 48 to 70% of it. The low mode then loses lock at a rail. The high mode stays locked in the model with vi at 1.78 V or 0.31 V, but only because the model holds cp_int's current flat beyond its measured table (0.5 to 1.3 V) and extends the tuning curve beyond its last point. On the chip cp_int has no compliance above 1.3 V (design review R9), so that lock would not hold either. A step loses lock for 1.4 to 2.1 us in the high mode before the loop pulls in again, while the ramp holds lock until vi leaves its range.

Between the two ends of the ff part's range the carrier at a fixed code and vi falls by 4.9 to 5.7% in the high mode and by 6.3 to 7.5% in the low mode from -40 C and 1.89 V to 125 C and 1.71 V (read from the two fitted files at the codes and vi above). vi from 0.5 to 1.3 V spans about 5% of the carrier in the high mode and about 4% in the low mode, and the search leaves vi near the middle, so the drift uses up one side of the range about halfway in the high mode and earlier in the low mode. A part that calibrates at one end therefore needs a new band search when vi nears either end of its range, or a tuning range that covers the drift too. The controller has neither, so this stands in signoff/pending as supply_drift_band.

The two ff files were fitted again with the model bench at commit b9cf22d, after the window edges replaced window_s in the parameter file (the older files no longer read). `make drift` on them (ss file of 31e715f) misses in the same way: vi leaves 0.5 to 1.3 V in every run, and on the ramp of the ff pair 37.6 to 38.2% of the way in the low mode and 47.9 to 70.2% in the high mode.
