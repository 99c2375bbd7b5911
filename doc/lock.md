# Lock on transistors

The lock and cycles benches run the whole analog loop on transistors: every leaf cell as its schematic netlist with junction areas, and spice/synth.spice with its wire estimates. Both decks include benches/loop_start.inc, which holds the reference source, the control levels, the synth instance with its loads, the tank kick, the vi start gate and the control steps that take each run from rest to CLOSE. A deck only lists its runs.

## Start sequence

Every run is one transient in the controller's order. The bias is on from the operating point, as at the end of BIAS, with vi held at vcm by the filter's own preset and the oscillator off, so the tank rests at vdd.

| Step | Time | What the run does |
|---|---|---|
| START | 2 ns | en_vco rises on code 4 in the selected mode. A 20 ps current kick 20 ns later gives the coils their first current in that mode's pattern. |
| SEARCH | from 0.25 us, 20 ns a reading | The run stops and reads the carrier over the last 12 ns. A binary search finds the lowest-frequency code that still reaches N fref with vi at vcm, then reads its slower neighbour and keeps the nearer. A code change is read 8 ns after it. |
| vi readings | 20 ns each | The preset opens and the start gate sets vi 0.2 V from vcm toward the lock value, then to the secant estimate. The deck's lock value is interpolated between the two readings that bracket N fref. |
| start | 31 to 38 ns | The gate sets vi to the lock value plus the run's offset, holds it for 16 ns and opens over 3 ns. The carrier and vi are read once more over the last 12 ns, with REF low at the stop. |
| CLOSE | 10 ns later | REF was moved at the stop so that DIV lags it by the run's offset at the next DIV edge. The pumps are enabled. |

The oscillator is on for 0.36 us or more before the pumps start (0.37 to 0.39 us in the runs below). The search reads the real carrier, so the code is the one that the corner needs, as the controller would find it with its 128-cycle counts.

Some parts of the sequence are bench choices and not the controller's:

- The readings use the tank's zero crossings over 12 ns (24 cycles of the carrier per half window in the high mode, 12 in the low mode), not the divider count.
- The start gate is a transmission gate from a bench level to vi, like the filter's preset gate but with the PMOS three times wider (nfet_01v8 20/0.15 beside pfet_01v8_lvt 120/0.35), because the NMOS barely conducts above 0.9 V. We do not move vi with the filter's preset, because vcm would then carry the charge of C_I: 20 pF moved by 0.2 V against 2.5 pF of decoupling and about 3 kohm of source resistance, which would take several hundred ns to settle. The gate is off from its opening to the end of the run, and the scripts use the measured vi.
- REF runs from t = 0 so that ref_buffer's delay can be read. It is moved once, while it is low, and its first edge then comes before CLOSE. The pumps are off until CLOSE, so REF reaches only the PFD, the phase window and the clk_ctl divider before that, and the oscillator's history does not depend on it.
- The offset is placed at the first DIV edge after the stop, one or two reference cycles before the first compared edge after CLOSE. A start with a frequency error adds to it in those cycles (about 27 ps a cycle for 19 MHz at 4.80 GHz), so first_error_ps gives the error that the loop actually starts from.

Every edge threshold is vdd/2 of the corner, in the decks and in the scripts. The time step is 4 ps in the high mode and 8 ps in the low mode, 50 steps a cycle.

## Lock bench

benches/lock.sp has one run in the high mode (N = 32) with vi 60 mV below its calibrated lock value and DIV 300 ps late, and runs 0.8 us past CLOSE. benches/lock_settle.py reads the run.

| Figure | Meaning |
|---|---|
| band_code | code that the search kept |
| vi_lock_first_v | lock value from the deck's two bracketing readings |
| vi_lock_v | lock value from every reading, the start reading included, by the two that bracket 4.80 GHz |
| kvi_mhz_per_v | slope of that bracketing pair |
| vi_offset_mv | measured start vi less vi_lock_v |
| start_frequency_error_mhz | carrier at the start reading less 4.80 GHz |
| first_error_ps | DIV - REF at the first compared edge after CLOSE |
| settled_ps | largest DIV - REF over the last ten reference cycles (lock_typical, lock_every_corner) |
| vi_return_pct | share of the start offset of vi removed by the end of the run (lock_vi_return) |
| tail_tau_ns, converged_error_ps | time constant and final value of an exponential fitted to the phase error over the second half of the pumped record |
| tail_fit_rms_ps | rms residual of that fit |

The fit solves the final value and the amplitude by least squares at each time constant on a log grid from 10 ns to 20 us, then refines the time constant by golden section. A time constant at the top of the grid means the record shows no decay that can be told from a drift.

## Cycles bench

benches/cycles.sp has four runs, a twin and a pumped run in each mode, each starting at its calibrated lock value of vi with DIV 200 ps late and running 85 ns past CLOSE. The twin has the pumps left off from the same start, so it shows the drift that the calibration leaves. benches/cycles_measure.py takes the eleven compared edges from CLOSE in each run.

The correction is the loop's own: what the pumped run gained on its twin over ten cycles, as a share of the first error, 100 (e_twin,10 - e_10) / e_0. A loop that pushes the error the wrong way reads negative whatever the drift. The figure without the twin, 100 (1 - e_10 / e_0), is printed as raw_correction_pct. The twin must start within 5% of the pumped run's first error, or the script fails.

The count, the power and the output swing are measured as before on the pumped run: the largest difference from N of the oscillator cycles between DIV edges, the mean supply power of the whole deck over the ten cycles at 4.80 GHz, and the peak-to-peak differential swing into the mixer load.

## Results

Every figure below is from the schematics with junction areas and estimated wire loads, with vco_core as it stands after the fix that keeps its varactor references up (doc/failures/vco_core-enable-drags-references.md). CPU is the user time of `signoff sim` for the bench at one corner, on a machine that ran six to eight other simulations at the same time. At that load a time point of the whole deck cost about 7 ms, against about 3.4 ms in the earlier 18.6 min run, so the same runs should take about half as long on an idle core.

### Lock bench

Run: `signoff sim signoff/spectrumpair.toml lock --corner CORNER`, with `--out build/signoff/lock_ss` and `--out build/signoff/lock_ff` for the two extremes. The tt run is in build/signoff/spectrumpair.sim.lock. The loop had not fully settled at the end of any run: the phase error was still falling along the tail, whose fit is given.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| band code kept by the search | 2 | 1 | 4 |
| carrier on that code with vi at vcm | 4.7939 GHz (vcm 0.9026 V) | 4.7575 GHz (vcm 0.9355 V) | 4.8127 GHz (vcm 0.8798 V) |
| vi at lock (vi_lock_v) | 0.9191 V | 1.0575 V | 0.8485 V |
| Kvi at lock, bracketing readings | 371 MHz/V | 340 MHz/V | 405 MHz/V |
| start vi and its offset from lock | 0.8604 V, -58.7 mV | 1.0005 V, -57.1 mV | 0.7889 V, -59.5 mV |
| start carrier less 4.80 GHz | -23.1 MHz | -19.4 MHz | -20.3 MHz |
| CLOSE after enable | 0.37 us | 0.39 us | 0.37 us |
| first compared error after CLOSE | 361.5 ps | 341.0 ps | 348.7 ps |
| settled_ps (last ten cycles) | 43.9 ps | 42.1 ps | 40.9 ps |
| tail time constant | 545 ns | 461 ns | 537 ns |
| error the tail converges to | 19.6 ps | 28.3 ps | 19.5 ps |
| tail fit rms residual | 0.04 ps | 2.7 ps | 1.9 ps |
| vi at the end | 0.9067 V | 1.0426 V | 0.8302 V |
| vi_return_pct | 78.9% | 73.8% | 69.3% |
| CPU | 34.7 min | 32.0 min | 25.4 min |

The tail is fitted over the second half of the 0.8 us after CLOSE (0.4 us), which is shorter than its time constant, so the error it converges to is an extrapolation and not a measured static phase error. At the end of each run vi is still 12 to 18 mV short of its lock value.

The ss run was made before the two `.save` lines of the fragment were added. They change what the run stores, not what it simulates.

doc/lock_transient.png is the tt run (scripts/plot_lock.py). After CLOSE the error rises from 361 ps to 461 ps in the first 35 ns, because the start carrier is 23 MHz low, then falls below 100 ps 0.15 us after CLOSE and follows the slow tail of the integral path while vi climbs back.

### Cycles bench

Run: `signoff sim signoff/spectrumpair.toml cycles --corner CORNER`, with `--out build/signoff/cycles_ss` and `--out build/signoff/cycles_ff` for the two extremes. The tt run is in build/signoff/spectrumpair.sim.cycles. Power and swing are the high-mode run at 4.80 GHz.

| Figure | tt_27c_1v80 high | tt_27c_1v80 low | ss_125c_1v71 high | ss_125c_1v71 low | ff_m40c_1v89 high | ff_m40c_1v89 low |
|---|---|---|---|---|---|---|
| band code | 2 | 0 | 1 | 0 | 4 | 3 |
| start vi | 0.9208 V | 0.8924 V | 1.0610 V | 1.4274 V | 0.8499 V | 0.9268 V |
| start carrier less N fref | -1.15 MHz | +0.53 MHz | +1.06 MHz | +1.68 MHz | +1.15 MHz | -0.29 MHz |
| count error | 0 | 0 | 0 | 0 | 0 | 0 |
| first error | 199.5 ps | 205.2 ps | 211.2 ps | 198.4 ps | 186.5 ps | 191.2 ps |
| error after ten cycles | 99.0 ps | 112.8 ps | 167.5 ps | 140.4 ps | 39.6 ps | 102.4 ps |
| twin after ten cycles | 222.9 ps | 178.9 ps | 178.7 ps | 138.8 ps | 165.8 ps | 203.5 ps |
| twin drift | +23.2 ps | -26.3 ps | -32.5 ps | -59.6 ps | -20.5 ps | +12.4 ps |
| correction, twin taken out | 62.1% | 32.2% | 5.3% | -0.8% | 67.7% | 52.9% |
| correction without the twin | 50.4% | 45.0% | 20.7% | 29.2% | 78.8% | 46.4% |
| power | 20.77 mW | 19.89 mW | 19.69 mW | 18.61 mW | 21.59 mW | 20.82 mW |
| output swing | 1.276 Vppd | 1.435 Vppd | 1.350 Vppd | 1.660 Vppd | 1.155 Vppd | 1.225 Vppd |
| CPU of the bench | 28.5 min | (same run) | 35.1 min | (same run) | 37.7 min | (same run) |

The power and output_swing rows take the high-mode column (4.80 GHz). An earlier ss run was stopped by the bench's old 30 minute time-out in its third run, and was repeated under the 60 minute time-out.

Two findings from these runs are not fixed here:

- At ss_125c_1v71 the correction with the twin taken out is 5.3%, below the specification's 10%. vi rises from CLOSE as it should, but vp falls by about 30 mV over the first four reference cycles (0.936 to 0.909 V) before it rises, although DIV is late, so the error stays near 210 to 220 ps for eight cycles. The same dip is smaller at tt (five flat cycles, 62.1%) and ff (three, 67.7%). The dip follows en_pump, so it points at the start of cp_prop (doc/failures/cp_prop-enable-transient.md). It was not traced further here.
- In the low mode at ss_125c_1v71 code 0 gives 2.3427 GHz with vi at vcm (0.9356 V), 2.3661 GHz at 1.1349 V and 2.3999 GHz at 1.4230 V. 2.40 GHz then needs vi at 1.42 V, above the 0.5 to 1.3 V working range of cp_int, so the low mode does not reach its carrier at that corner with vi in range. The low-mode ss cycles run starts there, and its own correction is -0.8% (29.2% without the twin, whose drift is -59.6 ps).

## Dead integral path

tests/faults/dead_integral_path.patch is a deliberate test bug: it ties cp_int's bias input to vss in spice/synth.spice, so the integral pump carries no current. Applied to a copy of the tree, the lock bench at tt_27c_1v80 was started twice on 2026-12-22. The first run, with cp_prop at trim 2'b10, was stopped after 8 minutes to start it again at 2'b00, the trim the controller sets. The second ran beside nine other simulations and was stopped by the bench's 60-minute time-out after the search, at the start reading (0.36 us), before CLOSE and the 0.8 us pumped run, so neither settled_ps nor vi_return_pct is recorded. The behavioural loop gives 250 ps with the integral path dead. A [[fault]] on a short bench cannot catch this slip, because only the lock bench closes the loop long enough to see the integral path, and a fault reruns its bench at every corner.

## Not run

- The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were not run for either bench.
- The lock bench runs the high mode only, as the row asks. The low mode is closed on transistors only for the ten cycles of the cycles bench.
- The lock bench must stay under 30 minutes of CPU a corner. The tt and ss runs took 34.7 and 32.0 min and the ff run 25.4 min, on a machine that ran six to eight other simulations. No idle core was available, so the budget is not shown.
