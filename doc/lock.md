# Lock on transistors

The lock and cycles benches run the whole analog loop on transistors: every leaf cell as its schematic netlist with junction areas, and spice/synth.spice with its wire estimates. Both decks include benches/loop_start.inc, which holds the reference source, the control levels, the synth instance with its loads, the vi start gate, the tank kick and the control steps that calibrate each run and close the loop. A deck only lists its runs.

The benches start from the operating point with preset codes and voltages, as the specification words the loop's transistor runs. The enable from rest is the enable bench's. Starting there costs no START wait and no band search on transistors, which the CPU budget of the rows cannot carry (architecture, Benches).

## Start

At the operating point the bias and the oscillator are enabled, the pumps are off, the filter's preset is open, and the vi start gate holds vi at its level. The gate is a transmission gate from a bench source to vi, like the filter's preset gate with a PMOS three times wider (nfet_01v8 20/0.15 beside pfet_01v8_lvt 120/0.35), because the NMOS barely conducts above 0.9 V. vi therefore starts at a set voltage with no `.ic`, which is what failed at ff_m40c_1v89 in the first loop (doc/failures/lock-ic-fallback.md).

Where the operating point does not converge, ngspice falls back to a state with the core's tail bias far below ibias (0.28 V against 0.82 V at ss_125c_1v71) and the tank near vdd, where the kick does not start the core (doc/failures/lock-core-operating-point.md). Which start vi fails changes by the millivolt. Every run therefore stops at 50 ps and checks that vi sits at the gate's level, that the tank is below 0.8 vdd and that the tail bias is within 20 mV of ibias. A run that misses the last two is solved again with the gate level moved by +3, -3 and +6 mV, and stops with its own message after four tries. The gate brings vi back to its value 0.15 ns into the transient, before the kick.

The code and the first vi come from a table keyed on the corner. The deck sees the corner through signoff's parameters, and tells the three signoff corners apart by coil_q (10 at ss_125c_1v71, 12 at ff_m40c_1v89). The values are the lock points of the model bench, except the low mode at tt_27c_1v80 and ff_m40c_1v89, which the resized secondary moved up by two and three codes (2.482 GHz on code 0 at vi 0.88 V at tt, 2.500 GHz on code 3 at vi 0.93 V at ff):

| Corner | High mode code, vi | Low mode code, vi |
|---|---|---|
| tt_27c_1v80 | 2, 0.94 V | 2, 0.84 V |
| ss_125c_1v71 | 1, 1.06 V | 0, 0.91 V |
| ff_m40c_1v89 | 4, 0.86 V | 6, 0.88 V |

A 20 ps current pulse at 1 ns gives the coils their first current in the selected mode's pattern (tank B against tank A in the high mode, with it in the low mode).

## Calibration

Each run is one transient that stops for every reading. A reading takes the carrier from two periods of fb, N fref compared with 2N / (t3 - t1) over the last 20.5 ns, and beside it from 2N zero crossings of the tank. Two fb periods are used because the divider's delay alternates by about 5 ps from one fb edge to the next, which moves a one-period reading by 3.5 MHz at 4.80 GHz. The two carriers must agree within 1%, so a divider that miscounts stops the run.

| Step | Time | What the run does |
|---|---|---|
| band search | 16 to 36.5 ns high, 31 to 51.5 ns low, then 32.5 ns a step | The operating point is solved at the table's code and vi, and the run moves to code 4 with vi at vcm before the kick, as the controller starts. Four readings follow the controller's search: code 4, then 2 or 6, then one step, then the nearer of the third step's code and its neighbour, a tie keeping the third step's code. Each reading is counted as a 128-cycle window, 128 f / (N fref) rounded to the nearest count. |
| vi readings | 32.5 ns each high, 36.5 ns low | On the search's code, the gate moves vi to the estimate from that code's reading at vcm with the nominal Kvi (350 MHz/V high, 130 MHz/V low), at least 30 mV from vcm and inside 0.5 to 1.3 V, waits 12 ns (16 ns in the low mode) and reads. Each further reading takes the secant of the last two, until a reading is within 500 ppm of N fref or after three readings. The lock value is the secant's. |
| start | 41.5 to 48 ns | The gate moves vi to the lock value plus the run's offset, holds it 16 ns and opens over 3 ns, which sends most of its channel charge back to the level. The carrier and vi are read once more, and the run stops while REF is low. |
| CLOSE | 3 to 10 ns later | REF was moved at the stop so that DIV lags it by the run's offset at the next DIV edge. The pumps are enabled 2 ns before a REF edge. |

cp_prop runs at the controller's trim of each mode, 2'b01 in the high mode and 2'b10 in the low mode, in every run. The deck reads the trim back from its own control levels and writes it beside the code.

The low mode keeps the longer settling because with the high mode's times its transient crawled after the stop of the second reading at 69 ns, at all three corners (doc/failures/cycles-low-mode-stall.md). The first reading comes while the carrier still settles (about 1 MHz in the first 40 ns from the operating point, 0.3 MHz after that), which moves the secant's slope a little but not the lock value, because the last reading lies within 500 ppm of the channel. The lock bench calibrates in its own transient and goes on to CLOSE. The cycles bench runs the calibration alone once a mode. The twin and the pumped run then each start from the calibration's operating point, move to the calibrated code and vi 0.15 ns into the transient, before the kick, open the gate 12 ns after the kick, read and close, so the two runs are identical up to CLOSE.

## Checks

Every run fails with its own message, rather than giving a figure, when:

- vi at t = 0 is more than 5 mV from the gate's level, or four solves of the operating point leave the core unbiased;
- vi leaves its set value by more than 5 mV anywhere in a reading window, the start reading included (after the gate has opened);
- a window has fewer than three fb edges or no tank cycles, or the fb and tank carriers disagree by more than 1%;
- vi does not tune the carrier (a secant slope of zero or less), or the lock value lies outside 0.5 to 1.3 V;
- a cycles run has no calibration of its mode before it.

The scripts also rebuild the search from the search readings and fail when the path or the code that a run used is not the rule's, or when its cp_prop trim is not the controller's TRIM_HIGH or TRIM_LOW (read from the RTL).

The scripts check again that each run started within 5 mV of its set vi, and the cycles script that the twin's vi stays within 5 mV of its start over the ten cycles. Every edge threshold is vdd/2 of the corner, in the deck and in the scripts. The time step is 4 ps in the high mode and 8 ps in the low mode, 50 steps a cycle.

## Lock bench

benches/lock.sp has one run in the high mode (N = 32) with vi 60 mV below its calibrated lock value and DIV 300 ps late, and runs 0.8 us past CLOSE. benches/lock_settle.py reads it. It prints the calibration readings beside the first six reference cycles after CLOSE (DIV - REF and the carrier from two fb periods), and says whether the run had settled: the lock detector's criterion, every one of the last 64 compared cycles inside 100 ps.

| Figure | Meaning |
|---|---|
| band_code, search_path | code that the band search chose, and the codes it read in order (4210 is 4, 2, 1, 0) |
| cp_prop_trim | cp_prop trim of the run, 1 for 2'b01 |
| vi_lock_deck_v | lock value of vi from the deck's secant |
| vi_lock_calibrated_v | lock value from every reading on that code, the start reading included, by the two that bracket 4.80 GHz (pumps off, vp at vcm) |
| kvi_mhz_per_v | slope of that bracketing pair |
| vcm_v, lock_vp_shift_mv, kvp_tail_mhz_per_v, tau_z_ns | vp before CLOSE, and from the pumped tail the steady shift of vp, Kvp and the integral path's time constant (below) |
| vi_lock_v | lock value of vi with the pumps on: vi_lock_calibrated_v - Kvp lock_vp_shift / Kvi |
| vi_start_miss_mv | measured start vi less its set value (gate charge) |
| vi_offset_mv | measured start vi less vi_lock_v |
| start_frequency_error_mhz | carrier at the start reading less 4.80 GHz |
| first_error_ps | DIV - REF at the first compared edge after CLOSE |
| settled_ps | largest DIV - REF over the last ten reference cycles (lock_typical, lock_every_corner) |
| settled_cycles, settled | compared cycles inside 100 ps at the end of the run, and whether they are at least 64 |
| vi_return_tail_pct, vi_return_calibrated_pct | share of the distance from the start vi to vi_lock_v, and to vi_lock_calibrated_v, that vi covered by the end of the run |
| vi_return_pct | the smaller of the two (lock_vi_return) |
| tail_tau_ns, converged_error_ps, tail_fit_rms_ps | exponential fitted to the phase error over the second half of the pumped record |

The calibration reads vi's lock value with the pumps off and vp at vcm. In lock, cp_prop's net charge per cycle holds vp away from vcm, so vi settles where its varactor makes up Kvp times that shift (design review G5). The script reads that shift from the second half of the pumped record, in two-cycle blocks. Near lock vp - vcm is the steady shift plus tau_z dvi/dt, where tau_z = R C_I Ip / Ii, because the same small phase error drives both pumps. The intercept of vp - vcm against dvi/dt is the steady shift. The carrier of each block, less N fref and less Kvi (vi - vi_calibrated), is Kvp (vp - vcm), which gives Kvp. The lock value is vi_calibrated - Kvp shift / Kvi. The script fails when either fit gives a Kvp or tau_z of zero or less, or when vi's rate or vp does not move over the tail.

This reading assumes that the integral path works. With cp_int dead, vp holds the whole frequency error, the intercept is that standing shift and the tail's lock value lands at the start (below), which would make any small movement of vi look like a full return. lock_vi_return therefore takes the smaller of the two shares, the one to the tail's lock value and the one to the calibrated value. A share is not formed when its lock value lies within 1 mV of the start.

## Cycles bench

benches/cycles.sp has six runs: in each mode a calibration, a twin with the pumps left off and the pumped run. Twin and run start at the calibrated lock value with DIV 200 ps late, and run 71 ns past CLOSE, which holds the eleven compared edges. benches/cycles_measure.py takes those edges in each run.

The correction is the loop's own: what the pumped run gained on its twin over ten cycles, as a share of the first error, 100 (e_twin,10 - e_10) / e_0. A loop that pushes the error the wrong way reads negative whatever the drift. The figure without the twin, 100 (1 - e_10 / e_0), is printed as raw_correction_pct. The twin must start within 5% of the pumped run's first error, and both must report the same start, or the script fails.

The count error is the largest difference from N of the oscillator cycles between DIV edges in each pumped run. Power and output swing come from the high-mode pumped run: the mean supply power of the whole deck over the ten cycles at 4.80 GHz, and the peak-to-peak differential swing into the 150 fF per side of the mixer load.

## Results

### At the controller's code and trim

Since commit 63664bf both benches run the controller's band search and trims. The development runs below are `signoff sim signoff/spectrumpair.toml BENCH --corner CORNER` at that commit and at the commit that takes the smaller return (the lock figures were read again from the same run folders by the new script), with six to ten other simulations on the machine. The check run of the README gives every corner.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| lock: search path, band code, cp_prop trim | 4212, 1, 2'b01 | 4210, 0, 2'b01 | 4234, 4, 2'b01 |
| lock: calibrated vi, vi from the pumped tail | 0.7662, 0.7623 V | 0.8455, 0.8426 V | 0.9131, 0.9160 V |
| lock: steady vp shift, Kvp from the tail | +6.61 mV, 234 MHz/V | +4.39 mV, 247 MHz/V | -4.97 mV, 232 MHz/V |
| lock: settled_ps, compared cycles inside 100 ps | 14.21 ps, 96 | 19.12 ps, 92 | 10.60 ps, 91 |
| lock: return to the tail's and the calibrated value, vi_return_pct | 88.3, 81.4, 81.4% | 95.0, 90.0, 90.0% | 81.3, 85.3, 81.3% |
| cycles high: search path, code, trim | 4212, 1, 2'b01 | 4210, 0, 2'b01 | 4234, 4, 2'b01 |
| cycles low: search path, code, trim | 4232, 3, 2'b10 | 4210, 0, 2'b10 | 4656, 6, 2'b10 |
| cycles: correction high, low | 68.2, 38.0% | 56.5, 27.3% | 83.6, 50.0% |
| cycles: count errors, power, swing | 0 and 0, 20.54 mW, 1.280 Vppd | 0 and 0, 19.46 mW, 1.356 Vppd | 0 and 0, 21.31 mW, 1.156 Vppd |

At ss the search ends on code 0 (129 counts against 126 on code 1), where the table had code 1. At tt the high mode reads 127 counts on code 2 and 129 on code 1, and the tie keeps code 1, where the table had code 2. Both are the cases of design review G2. The high mode now runs cp_prop at 2'b01 (155 uA at tt against 243 uA before). The tables below are the earlier loop, on the table's code and trim 2'b10.

Every figure below is from the schematics with junction areas and estimated wire loads, run with `signoff sim signoff/spectrumpair.toml BENCH --corner CORNER --out build/sim/BENCH.CORNER` in clones of this repository at the commit named. CPU is the user time of that command (`/usr/bin/time -v`), on a machine that ran four to six other simulations at the same time. The lock runs at tt and ff were made at commit d6daaa8, the one at ss at fb9d834. Commit fb9d834 changed the low mode's settling times and added progress lines to the log, and it runs the high-mode calibration and lock run exactly as d6daaa8 does.

### Lock bench

| Figure | tt_27c_1v80 | ff_m40c_1v89 | ss_125c_1v71 |
|---|---|---|---|
| band code kept by the calibration | 2 | 4 | 1 |
| calibration readings, vi and carrier on fb | 0.9400 V 4.78296 GHz, 0.9887 V 4.80080 GHz | 0.8600 V 4.77990 GHz, 0.9174 V 4.80078 GHz | 1.0600 V 4.78402 GHz, 1.1056 V 4.79826 GHz |
| vi at lock (vi_lock_v) | 0.9865 V | 0.9153 V | 1.1112 V |
| Kvi at lock, bracketing readings | 367 MHz/V | 364 MHz/V | 312 MHz/V |
| start vi less its set value (gate charge) | +1.8 mV | +1.1 mV | +3.1 mV |
| start vi less vi_lock_v | -58.2 mV | -58.9 mV | -56.9 mV |
| start carrier on fb less 4.80 GHz | -20.43 MHz | -19.75 MHz | -19.04 MHz |
| first compared error after CLOSE | 321.0 ps | 320.0 ps | 317.0 ps |
| settled_ps (last ten cycles) | 16.85 ps | 14.32 ps | 20.15 ps |
| compared cycles inside 100 ps at the end, settled | 103 of 120, yes | 104 of 120, yes | 101 of 120, yes |
| tail time constant | 619 ns | 436 ns | 6.09 us (no decay seen) |
| error the tail converges to | 4.0 ps | 4.9 ps | (not meaningful) |
| vi at the end | 0.9705 V | 0.8987 V | 1.0970 V |
| vi_return_pct | 72.5% | 71.8% | 75.0% |
| CPU, calibration included | 21.8 min | 19.4 min | 14.9 min |

The carrier over the first reference cycles after CLOSE climbs from the start reading (4.7796 and 4.7803 GHz) through 4.80 GHz in the fifth cycle, so the error first grows to 416 and 375 ps, falls below 100 ps about 0.12 us after CLOSE, and then follows the integral path's slow tail. At ss_125c_1v71 the error over the second half of the run shows no decay that the fit can tell from a drift, so its time constant and final value are not figures. doc/lock_transient.png now shows the tt run of the check run of commit 491f0c2, on the controller's code and trim.

Before these, the same bench at commit 1b762bb (tt) and 1b9189d (ff), with 30 ns of settling before the first reading and 16 ns after a vi step, gave 16.98 ps and 72.9% at tt (18.1 CPU-min) and 14.61 ps and 72.7% at ff (17.8 CPU-min). The first loop's bench did not lock at ff (F12).

### Cycles bench

Runs at commit fb9d834. Power and swing are the high-mode pumped run at 4.80 GHz.

| Figure | tt high | tt low | ss high | ss low | ff high | ff low |
|---|---|---|---|---|---|---|
| band code | 2 | 2 | 1 | 0 | 4 | 6 |
| calibrated vi | 0.9865 V | 0.8135 V | 1.1112 V | 0.8984 V | 0.9153 V | 0.8737 V |
| start vi (gate open) | 0.9887 V | 0.8143 V | 1.1146 V | 0.9005 V | 0.9168 V | 0.8748 V |
| start carrier on fb less N fref | +0.65 MHz | +0.03 MHz | +1.86 MHz | +1.55 MHz | +0.05 MHz | -0.32 MHz |
| count error | 0 | 0 | 0 | 0 | 0 | 0 |
| first error | 172.4 ps | 197.1 ps | 166.6 ps | 194.2 ps | 176.6 ps | 206.8 ps |
| error after ten cycles | 41.7 ps | 95.5 ps | 82.5 ps | 118.6 ps | 5.5 ps | 59.4 ps |
| twin after ten cycles | 143.9 ps | 170.8 ps | 121.3 ps | 148.6 ps | 157.8 ps | 171.7 ps |
| twin drift | -28.5 ps | -26.4 ps | -45.3 ps | -45.7 ps | -18.8 ps | -34.9 ps |
| largest twin vi departure | 1.1 mV | 2.2 mV | 0.7 mV | 1.8 mV | 1.2 mV | 2.1 mV |
| correction, twin taken out | 59.3% | 38.2% | 23.3% | 15.5% | 86.3% | 54.3% |
| correction without the twin | 75.8% | 51.6% | 50.5% | 39.0% | 96.9% | 71.3% |
| power | 20.82 mW | 19.94 mW | 19.65 mW | 18.79 mW | 21.68 mW | 20.78 mW |
| output swing | 1.276 Vppd | 1.412 Vppd | 1.345 Vppd | 1.617 Vppd | 1.156 Vppd | 1.204 Vppd |
| CPU of the bench | 10.6 min | (same run) | 10.1 min | (same run) | 10.3 min | (same run) |

The first error is below the placed 200 ps in the high mode because the offset is placed at a DIV edge one cycle before the first compared edge, and the twins all drift early, by 19 to 46 ps in ten cycles. That drift comes partly from the start's own carrier error, since the gate's charge leaves vi 1 to 3 mV above the calibrated value, and partly from the carrier still settling 40 to 120 ns after the kick. The correction rows take it out.

The low mode at ss_125c_1v71 ran through on code 0 with vi at 0.90 V: the divider gave every fb edge and the count error is 0. The divider's silence recorded in doc/failures/divider-slow-corner-after-secondary.md did not appear with this start.

### After the cp_prop trim steps

The trim steps of commit a69d6ff give 242.5 uA at 2'b10 in place of 322 uA at tt, and both benches still run 2'b10 in both modes. They were run again at that commit with `signoff sim signoff/spectrumpair.toml BENCH --corner CORNER`. The twins, which run with the pumps off, moved by less than 0.3 ps, so the changes below are the loop's own.

| Figure (before, after) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| lock settled_ps | 16.85, 15.51 ps | 20.15, 19.46 ps | 14.32, 12.54 ps |
| lock_vi_return_pct | 72.5, 75.2% | 75.0, 76.7% | 71.8, 75.2% |
| lock tail time constant, converged error | 619 ns 4.0 ps, 438 ns 5.6 ps | no decay seen, 502 ns 10.0 ps | 436 ns 4.9 ps, 350 ns 4.6 ps |
| cycles correction, high mode | 59.3, 66.0% | 23.3, 43.9% | 86.3, 83.8% |
| cycles correction, low mode | 38.2, 40.3% | 15.5, 27.0% | 54.3, 49.3% |
| cycles power, high mode | 20.82, 20.70 mW | 19.65, 19.56 mW | 21.68, 21.51 mW |
| cycles output swing, high mode | 1.276, 1.275 Vppd | 1.345, 1.345 Vppd | 1.156, 1.156 Vppd |
| count errors | 0, 0 | 0, 0 | 0, 0 |
| CPU of the new run, lock / cycles | 18.0 / 9.8 min | 16.4 / 8.4 min | 15.2 / 10.5 min |

Every row stays met. The corrections at ff_m40c_1v89 moved towards their 10% limit (high by 2.5 and low by 5.0 points), and every other figure moved away from its limit. The operating point needed the third shifted level in the tt runs and the fourth and last in the high-mode runs of the cycles bench at ff (doc/failures/cp_prop-trim-switch-operating-point.md).

## Dead integral path

tests/faults/dead_integral_path.patch is a deliberate test bug: it ties cp_int's bias input to vss in spice/synth.spice, so the integral pump carries no current. We applied it to a copy of the tree at commit 63664bf, where the bench runs the controller's code and trim, and ran the lock bench at tt_27c_1v80 (`signoff sim signoff/spectrumpair.toml lock --corner tt_27c_1v80`, 21.8 minutes of wall time with seven to nine other simulations on the machine). Both folders were read again with the script of the next commit, which takes the smaller return. Beside it is the healthy run of the same commit and corner.

| Figure | Healthy loop | Integral path dead |
|---|---|---|
| search path, band code, cp_prop trim | 4212, 1, 2'b01 | 4212, 1, 2'b01 |
| settled_ps, compared cycles inside 100 ps at the end | 14.21 ps, 96 | 125.76 ps, 0 |
| error the tail converges to, tail time constant | 8.3 ps, 278 ns | 125.2 ps, 186 ns |
| vi at the start and at the end | 0.7160 to 0.7569 V | 0.7169 to 0.7232 V |
| steady vp shift read from the tail | +6.6 mV | +74.2 mV |
| lock value from the tail, calibrated | 0.7623, 0.7662 V | 0.7171, 0.7660 V |
| return to the tail's value, to the calibrated value | 88.3%, 81.4% | not formed (0.2 mV from the start), 12.9% |
| vi_return_pct | 81.4% | 12.9% |

With the controller's trim 2'b01 the proportional path alone no longer pulls the phase inside 100 ps: it holds the 19 MHz that vi leaves uncorrected with a standing offset of about 125 ps, so lock_typical and lock_every_corner miss as well as lock_vi_return. The tail reading puts the lock value at the start, because vp carries the whole frequency error (74 mV). That is why lock_vi_return takes the smaller of the two returns. The 6 mV that vi moves without its pump is the start gate's charge and the node's leakage. This run stays outside CI and is not a [[fault]]: a fault reruns its bench at every corner, and the lock bench is the longest one.

The same patch at commit 5497187, with code 2 and trim 2'b10, left 62.86 ps and a return of 9.35% (against 16.85 ps and 72.5% healthy), so there only lock_vi_return caught it.

## Not run

- The crossings of the specification's ranges were not run for either bench.
- The lock bench runs the high mode only, as the rows ask. The low mode is closed on transistors only for the ten cycles of the cycles bench.
- The CPU times above were measured beside four to six other simulations; none was measured on an idle core.
