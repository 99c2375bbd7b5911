Design review
=============

The plan was reviewed against the requirements before design work, by working concrete cases through it. A second reading of the plan and the specification added C1 to C3. The first transistor loop was then read as a whole (netlists, decks, scripts and the waveforms of one full run), which gave F1 to F10, and the blocks' own benches added C4 and N1 to N5. The controller work that went past CI's time was read against the budgets and signoff's scheduling (F11, F12), and the plan that splits it into steps was read again by counting every run it starts (S1 to S5). The controller, the fitted model and the corners were then read against their runs, which gave G1 to G6; G1 was checked on transistors. Each case below held for the design it was found in. The last column names the run that covers it now, or says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the high-mode state the low mode needs less start-up conductance, so the tank starts in the wrong mode. The secondary alone gives a threshold ratio of about 1 at best.
     - blocker
     - Secondary with switching varactor plus a mode-steered coupling pair from tank A into tank B, sized together by a linear sweep.
     - tank bench, rows tank_mode_ratio, tank_wanted_gain and tank_unwanted_gain at every corner (ratio 5.20 to 5.28 over corners, codes and coil Q, wanted loop gain at least 2.08 and unwanted at most 0.63, against 2.5, 2.0 and 0.8; check run of commit ef960fc with the present secondary). Start-up bench, rows high_mode_purity and low_mode_purity.
   * - R2
     - Once the secondary's reflected reactance is included, C_B = C_A/2 puts the mode ratio at 2.36 or more, outside the bands.
     - blocker
     - The three coupled resonators are solved in each state with their reflected impedance. The sizing settled at C_B near C_A/5 with L_S 7.4 nH.
     - tank bench (both states, codes 0 and 7) and start-up bench frequencies. The band rows wait for the model bench (pending).
   * - R3
     - A three-step search can end outside the integral path's reach, and nothing flags it.
     - major
     - Fourth count on the neighbour, Kvi of at least 300 MHz/V, out-of-range flag at code 0 or 7, TRACK timeout.
     - Controller search and CHECK (neighbour count, reasons 3 and 4, TRACK time-out). Logic bench cases boundary_code0, boundary_code7 and their 0.3% variants, bank_short_fast, bank_short_slow, silent_tank and wrong_mode.
   * - R4
     - The reset overlap grows at the slow corner, so a window on each pulse never passes and the static error budget is exceeded.
     - major
     - 100 ps overlap at tt, and the window times UP xor DN so that the overlap cancels.
     - fe_pfd block bench (overlap 100.6 ps at tt, 123.6 ps at ss_125c_1v71). The pump bench is built but stays outside signoff/ until the model lands (pending).
   * - R5
     - The closed-loop bandwidth exceeds 6 MHz and the margin spread is understated.
     - major
     - The row is the closed-loop -3 dB bandwidth, Ip 320 uA and Ii 60 uA, C2 counted with the varactors, cp_prop trim.
     - model/loop.py (3.64 MHz, 67.8 deg from the planned values). The model bench is built but stays outside signoff/ until it is refitted on the repaired oscillator (pending).
   * - R6
     - Lock outlives a stopped reference and an out-of-window cycle.
     - major
     - phase_window flags within the offending cycle, and a clk_cnt watchdog clears lock.
     - fe_pfd block bench for the window. Logic bench cases out_of_window, reference_stop and tank_stops_locked. The planted fault watchdog_lock_clear fails reference_stop.
   * - R7
     - With the tank silent the CML divider free-runs and CHECK reads a live oscillator.
     - major
     - div_buffer has a built-in input offset. Its inputs are AC coupled and biased from its own references, so the offset holds with the tank anywhere from 0.85 V to vdd, and the CML-to-CMOS converter rests at a defined level.
     - start-up bench, row silent_divider (0 edges at every corner with the oscillator off and the tank at vdd).
   * - R8
     - The whole-transistor lock run takes longer than the CI aim.
     - minor
     - The tank is started by a current kick into its coils and the run is sized from the behavioural loop.
     - lock bench, 18.6 minutes on one core for 1.06 us.
   * - R9
     - cp_int has no compliance at the top of the vi range.
     - major
     - vi working range 0.5 to 1.3 V, wide-swing pump with replica matching.
     - cp_current block bench. The pump bench is built but stays outside signoff/ until the model lands (pending).
   * - C1
     - After the search at high supply the supply falls. The varactors sit on the tank's DC level, which follows vdd, so vi must move out of the pump's range.
     - major
     - The varactor gates are AC coupled to the tank and biased from references made of the bias current and an nfet diode, so they follow neither vdd nor the tank.
     - fixed in vco_core. make drift (scripts/drift.py on the fitted model, commit 6a84aa1) keeps the code found at one end of the ff part's temperature and supply range and carries the loop to the other: vi leaves 0.5 to 1.3 V about halfway in the high mode and at 38% in the low mode, which loses lock (pending, supply_drift_band; Loop gain, divider range and crossings, section "Temperature and supply drift").
   * - C2
     - pfd and the pumps have no enable, so cp_prop pulls the oscillator during the search and a wrong code can count right.
     - major
     - cp_prop and cp_int have an en input. With it low both currents are off and vp rests at vcm through the filter resistor.
     - cp_pulse block bench, disabled case with REF and DIV at different frequencies.
   * - C3
     - The lock run passes with the integral path dead, because vi starts at its lock value.
     - major
     - The lock run starts vi 60 mV below its lock value and requires it to come back.
     - lock bench, row lock_vi_return at every corner (71.8 to 75.0% of the offset removed in the check run of commit 7618ff6). With the integral pump dead (tests/faults/dead_integral_path.patch, lock bench at tt outside CI, doc/lock.md) the loop still settles to 62.9 ps but returns only 9.35% of the offset, so lock_vi_return misses.
   * - C4
     - div_rst_n released through a clk_ctl synchroniser never releases, because the tspc_div2 it resets makes clk_ctl.
     - major
     - The tspc_div2 cells take rst_n at the top level, outside the controller. The controller's own flops release through a synchroniser in each clock domain.
     - logic bench (every case starts from reset) and the Icarus reset test.
   * - F1
     - Enabling vco_core from rest drags var_g1 and var_g2 for several hundred ns (var_g1 at -0.33 V 55 ns after enable), so vi stops tuning during the search.
     - major
     - The reference ladder is mirrored from ibias, so it is on whenever the bias is, and built as 16 parallel slices (333 uA) with the same DC values.
     - enable bench, rows high_enable_settle and low_enable_settle: 104.7 and 94.2 ns at tt, 96.7 and 85.6 ns at ss_125c_1v71, 80.7 and 72.5 ns at ff_m40c_1v89 against 250 ns (code 4, doc/vco.md). The lock and cycles benches start from the operating point with preset codes, as the specification words it (S2).
   * - F2
     - The whole transistor lock ran at tt only, with a fixed band code, though it takes under 30 minutes a corner.
     - major
     - The lock bench runs at every corner from a code and vi preset by corner, moves the code by its own calibration on fb when the lock value falls outside 0.55 to 1.25 V, and calibrates vi by secant readings.
     - lock bench, rows lock_typical, lock_every_corner and lock_vi_return: 16.85, 20.15 and 14.32 ps and 72.5, 75.0 and 71.8% at tt, ss_125c_1v71 and ff_m40c_1v89 on codes 2, 1 and 4 (doc/lock.md). The code table still comes from the earlier model bench; a calibration that picks the code from a ramp at every corner is the next step.
   * - F3
     - Ten cycles from lock cannot show a correction while the calibration leaves MHz of frequency error.
     - major
     - Each mode starts 200 ps late, with a twin run with the pumps off from the same start whose drift is subtracted, and one calibration a mode serves both runs.
     - cycles bench, rows high_correction and low_correction: 59.3 and 38.2% at tt, 23.3 and 15.5% at ss_125c_1v71, 86.3 and 54.3% at ff_m40c_1v89 (commit fb9d834, doc/lock.md); tests of cycles_measure.py with loops that correct and that push the wrong way, and twins that drift each way.
   * - F4
     - The divider's range was not held against the highest frequency the band search visits (5.3 GHz at ff).
     - major
     - The div_range bench measures the search top at the corner and drives the divider at 1.05 times it. Its count places each fb edge by its phase in the input cycle, because the fb period alternates by 2.5 ps with the load of clk_cnt's divider and a whole-edge count read 31 and 33 for a correct 32.
     - model bench, project row divider_range: the model_divider deck drives the divider at 1.05 times the search top that the corner's tuning ramp reads (5.19, 5.07 and 5.35 GHz at tt, ss and ff), 0 wrong periods at the three corners (make model-fit, commit af5a0c2, doc/model_fit.md). At ss, -40 C, 1.71 V with the bias cell's 15 uA the divider gives no fb edge at 5.49 GHz in the model bench (commit 11db478; pending, crossing_divider_cold).
   * - F5
     - The tails' headroom was not reread after they grew, and at ss, -40 C, 1.71 V they can leave saturation.
     - minor
     - Reread at ss_125c_1v71 and at that crossing with the bias cell's own current: every tail is saturated, at least 42.9 mV above VDSAT (54.3 mV at the crossing, where the bias cell gives 15.2 uA). No resize. With an ideal 25 uA at the crossing the tails would sit about 20 mV in triode; a 200/0.35 PMOS pair fixes that but needs a new bank centre, so it waits until the bias current stops falling there.
     - start-up bench, row core_tail_headroom (192, 42.9 and 365 mV at tt, ss and ff); headroom table in doc/vco.md.
   * - F6
     - The bias current spreads from 15 to 41 uA at the crossings, and Ip and the bandwidth with it.
     - major
     - cp_prop makes its own current from 5/9 vdd over four copies of the filter resistor, so Ip follows neither the bias cell nor the resistor corner (Ip R 2.22 to 2.59 V at trim 2'b10 over the corners and crossings, 2.43 V at tt).
     - cp_current block bench at the corners and crossings (doc/pumps.md); model/loop.py at the controller's trims (2.90 to 3.88 MHz, at least 56 deg, doc/loop.md). cp_int and the divider still follow the bias cell (pending, crossing_divider_cold).
   * - F7
     - The design review table gave the R1 ratio as at least 5.5, and the lock and cycles decks repeated the same start-up steps with thresholds at 0.9 V.
     - minor
     - Table gives the measured ratio. One included fragment (benches/loop_start.inc) holds the reference, preset, kick, start gate and calibration steps with the start checks, and every edge threshold is vdd/2 of the corner.
     - this table; lock and cycles benches.
   * - F8
     - The leaf schematics hold devices and net labels but no wires.
     - major
     - All thirteen leaf schematics are drawn as circuit diagrams: signal path left to right, supplies at top and bottom, wires inside each cell, labels for ports, bulk ties and nets that cross a drawing. The two planted faults that edit schematics were remade on the drawings.
     - scripts/schematic_compare.sh against commit c38faf6 for every cell, run at commit d6921ea: netgen finds the circuits match uniquely with no property error and the same port order (tables in the cell notes); tests/test_schematics_drawn.py holds the drawings to wires.
   * - F9
     - Kvp is about 210 MHz/V against 150 planned, so the bandwidth was 5.3 MHz at tt and over 6 MHz at ss.
     - major
     - Ip R held by cp_prop's own reference. cp_prop's trim steps serve the mode, and the controller sets 2'b01 (155 uA at tt) in the high mode and 2'b10 (243 uA) in the low mode, which centres both modes near 3.5 MHz.
     - model bench rows high_bandwidth, low_bandwidth, high_phase_margin and low_phase_margin, fitted at each corner (make model-fit, commit af5a0c2, doc/model_fit.md): 3.24 to 3.76 MHz and at least 58.6 deg over every serving code at the three corners. At three crossings the model bench now finishes and gives 8.98 to 12.64 MHz with 32.4 to 49.2 deg on the measured charge slopes (commit dd43dae; pending, crossing_loop), and at ss, -40 C, 1.71 V it stops at the divider, and the lock and cycles benches still run trim 2'b10 (lock_trim, pending).
   * - F10
     - A mode write while the oscillator runs could leave the old mode established.
     - minor
     - The old mode never holds, but with the bias filters a write after the enable hold lowers the tail bias by 50 to 130 mV, so the new mode comes up weak and at ff_m40c_1v89 the tank can stop. The controller's drop of en_vco in PRESET is required for every mode write.
     - mode_change block bench (benches/blocks.toml), code 2, write 250 ns after en_vco, commit d0a3174, at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89: the old mode at least 65 dB down wherever the tank runs, the new mode established at tt and ss, not at ff (a write to high stops the tank, a write to low leaves the low mode at 2.83 GHz). Note "Dual-resonant oscillator", section "Mode write while oscillating". Logic bench case mode_switch_running (commit d52374a) for the model's hand-over after startup_s; the mode assertion fires in wrong_mode.
   * - F11
     - The benches' CPU added up to about 9 CPU-hours, the lock rows stood last, and patience = 2 doubled every time-out, so three check runs went past CI's 120 minutes and none landed.
     - blocking
     - Rows listed longest run first in the limits, every bench capped at about twice its slowest measured run, patience removed, the work landed in steps with the later benches outside signoff/, and .ci/run prints its wall time.
     - CPU table in doc/benches.md; ci_budget.py bound 47 minutes on 8 cores; .ci/run on clean clones of commits 7618ff6, cf270ec and 31ddeda: 18 min 39 s, 24 min 7 s and 21 min 52 s on 8 cores, SIGNOFF OPEN.
   * - F12
     - At ff_m40c_1v89 the operating point with .ic on vi did not converge, ngspice dropped the .ic, and the calibration measured at vi 0.49 V without noticing; the lock run started 376 MHz off and did not lock (328 ps).
     - major
     - vi is set by a bench start gate at the operating point instead of .ic. Every run checks vi within 5 mV of its set value at t = 0 and over every reading, checks at 50 ps that the core is biased and solves again with the level moved when it is not, and reads the carrier from two fb periods beside the tank, which must agree within 1%.
     - lock bench at ff_m40c_1v89: 14.32 ps, vi returned 71.8%, 19.4 CPU-minutes (commit d6daaa8); tests of lock_settle.py and cycles_measure.py for a start off its set vi.
   * - S1
     - The model fault would rerun the model bench in two waves, and sixteen oscillator starts cost about 9 CPU-minutes before anything is fitted.
     - major
     - One ramped transient a mode, 6 CPU-minutes at ss and ff and 12 at tt.
     - model bench in signoff/ (doc/model.md): 10.7 CPU-minutes at tt with the noise budget, 6.2 at ss and 6.8 at ff on a loaded machine, so ss and ff still run over their 6 by up to 0.8 minutes. ci_budget.py bound 96 minutes while the model fault (cp_int_sink_one_unit) reran this bench; 78 minutes since commit 8163121 aims it at int_pump_balance on the cp_pulse bench.
   * - S2
     - The lock run cannot stay within its budget once it also enables the oscillator from rest.
     - major
     - The lock and cycles benches start from the operating point with preset codes and voltages; the enable from rest has its own bench.
     - lock bench, 14.9 to 22.9 minutes a corner against 24 over the development and check runs (doc/benches.md).
   * - S3
     - The cycles bench with its twin runs and six calibrations a mode would take about 18.5 CPU-minutes, and its rows started late.
     - major
     - One calibration a mode serves the run and its twin, and the cycles rows come second in the limits.
     - cycles bench, 9.8 to 10.6 minutes a corner in the development runs and the first check run against 11, but 12.8 to 14.1 in the slower second check run (doc/benches.md).
   * - S4
     - A model fitted before the oscillator's repairs would break the rows it met.
     - major
     - F1 and F5 land first, before anything is fitted.
     - F1 and F5 above; the model bench is refitted on this oscillator before it joins signoff/.
   * - S5
     - The enable row on the start-up bench triples it, and the swapped-varactor fault on that bench reruns it in two waves. The tank bench stopped with an error under that fault instead of reporting the moved modes.
     - major
     - The enable rows have their own short bench, and the start-up bench holds purity over 50 to 80 ns only. The tank script reports every mode with its loop gain, and a state whose modes have all left the carrier has no wanted mode, so its ratio and wanted gain read 0. The fault is aimed at tank_mode_ratio.
     - enable bench (4.5 to 6.8 minutes a corner, over its budget of 3 because it runs 300 ns a mode); start-up bench 3.9 to 6.3 minutes; swapped-varactor fault on the tank bench: ratio 0 and wanted gain 0 at the three corners (the low-mode state's modes move to 3.14 and 5.36 GHz at tt), about 6 seconds a corner.
   * - N1
     - Flicker noise of the oscillator's tail bias and varactor references frequency-modulates the carrier: 5.97 ps at 4.80 GHz and 5.98 ps at 2.40 GHz (tt, first noise budget) against 1.5 ps.
     - major
     - RC low-pass filters in vco_core (res_xhigh_po and MIM, about 11 pF in all) on the tail bias, the ladder source gate and the vi_shift sink gate, bypassed while en is low, with the tail gates charged from the diode for 90 ns after enable. The budget measures the tail and reference paths by direct steps.
     - model bench rows high_jitter and low_jitter: 0.89 and 0.76 ps at tt with the fitted loop (check run of commit 689dbfd), against 5.97 and 5.98 ps before.
   * - N2
     - vcm has 2.7 to 3.7 kohm of source resistance up to a few MHz, which adds to the filter resistor (effective 13.2 kohm at tt) and brings its noise into the proportional path.
     - major
     - The model and the loop numbers take the effective resistance measured with vcm. vcm is not decoupled yet.
     - settle bench (r_with_vcm_kohm, vcm_source_kohm) and the model bench's filter fit.
   * - N3
     - The PFD and pumps deliver their net charge 2.6 to 3.1 times faster than the DC pump current within about 20 ps of their static offset (+9 to +20 ps), so the loop rings more than a linear model with the DC currents says.
     - major
     - The model takes the measured charge transfer at the corner. model/loop.py and the model bench's bandwidth still use the DC currents.
     - settle bench, rows high_model_agreement and low_model_agreement (5 to 9.2%).
   * - N4
     - In the low mode at 125 C no code reaches 2.43 GHz (2.388 GHz at ss_125c_1v71), and the 2.40 GHz lock point needs vi above 1.3 V.
     - major
     - The secondary's varactor went from 400/1 um to 56/8 um and its resistor from about 200 to about 100 ohm a side, which lifts the low mode and leaves the high mode within 0.5% (oscillator notes, section "Centring the low band").
     - model bench, rows low_band_top and low_band_bottom: 2.457 GHz top at ss_125c_1v71 and 2.548 GHz at tt (development runs of commit 95d9b1f), 2.325 GHz bottom at ff_m40c_1v89 (model bench of the check run of commit ef960fc).
   * - N5
     - The PFD's output stages are sized alike, but up and upb drive about 70 fF of pump switch gates against 12 fF on dn and dnb, so DIV must lag 27.6 to 39.6 ps (no mismatch) for zero net charge on cp_int, and the static phase error reaches 62 ps over mismatch.
     - major
     - Dummy pfet_01v8_lvt gates (6/0.35 um) on dn and dnb. Upsizing the up stages instead sharpened their edges and raised the offset to 41.6 ps, so the up stages' real load is still open (43 ps runt at zero offset with gate loads).
     - pump bench, row static_phase_error: 31.5, 29.2 and 32.2 ps worst of 16 samples at tt, ss and ff after the fix (check run of commit 689dbfd), against 62.1, 46.5 and 62.3 ps before.

   * - G1
     - Near lock the PFD and pumps deliver 3.2 to 3.6 times their DC charge per ps of phase error, so the chip's small-signal loop runs near 11 MHz with about 40 degrees while the rows built on the DC currents read 3.7 MHz and 62 degrees. A 20 ps step on the settle deck crosses zero 33 ns after the step and overshoots.
     - blocker
     - Cause found: near lock both PFD outputs are runts, because the reset loop restores the hold nodes before the output stages reach the rails into about 70 fF of switch gates, so the later pulse gains height as well as width. Two inverters in the reset path bring the slope to 1.11 to 1.22 times DC, but without the excess gain the pump mismatch raises the static phase error past 40 ps (41.8, 55.8 and 46.9 ps at tt, ss and ff). Three attempts are recorded: shorter delays, larger PFD output stages with a re-centred offset and a pump search that converges at the DC slope, and cp_int's sources and sinks at four times their area, after an attribution per device showed that cp_int's sources, sinks and switches carry about 90% of the worst sample's offset. No attempt passed at all three corners, so the delay is not in the schematic. The loop rows and the jitter estimate are now judged on the measured slopes, and charge_slope_ratio holds the slope to 1.3.
     - model bench rows charge_slope_ratio, high/low_bandwidth and high/low_phase_margin on the slopes of one transfer run a controller trim at every corner (pending with their figures); settle bench 20 ps step, rows high/low_small_step_agreement (pending); fe_widths and pump_width block benches (doc/failures/frontend-small-signal-gain.md).
   * - G2
     - The lock and cycles benches run a band code and a cp_prop trim that the controller does not set.
     - major
     - The lock and cycles benches run the controller's band search on their own readings at vi = vcm (code 4, then 2 or 6, then one step, then the nearer neighbour by count, a tie keeping the third step's code) and run cp_prop at the controller's trim of each mode. The post scripts rebuild the search from the readings and fail when the code or the trim is not the controller's.
     - lock and cycles benches at every corner, which print band_code, search_path and cp_prop_trim (doc/lock.md, section "Results"); unit tests of the search rule, its tie and its refusals.
   * - G3
     - CHECK passes an end code that the integral path cannot pull in, and names wrong_mode for an N that the selected mode cannot reach.
     - major
     - CHECK's tolerance at codes 0 and 7 is set per mode from the integral path's reach over vi 0.5 to 1.3 V in the fitted tuning curves at tt, ss and ff: 3.13 counts in the high mode and 2.26 in the low mode (code 0 upward and code 7 downward, both at ss_125c_1v71), less one count for the reading, gives 2 and 1 counts. The vi range stays, because cp_int's matching holds only over it (R9). An N outside the band that the selected mode reaches at any fitted corner (16 to 17 low, 28 to 35 high) ends PRESET in CAL_FAIL with the new reason 7 (n_unreachable), before the oscillator starts. A refused write was not taken, because mode and N are separate registers and a change between the modes would refuse its own first write. wrong_mode stays for a tank in the other mode.
     - scripts/check_reach.py on model/params_tt.txt, model/params_ss.txt and the ff parameter file of the model bench at commit ee09f61, with unit tests (note "Controller", section "End-code tolerance"). Logic bench at commit 20b06c1, 23 cases with no failure: end_code7_low_fast (count 130, too_fast), end_code0_low_slow (count 126, too_slow), n_unreachable_low (N = 32, then lock at N = 16) and n_unreachable_high (N = 63). On the controller of commit ee09f61 the two end-code cases lock and the two N cases are still searching at 5 us.
   * - G4
     - The model applies the mean of the window's two trip points on both sides, and the fitted files carry no charge tables.
     - major
     - The parameter file carries window_late_s and window_early_s, the trip offsets that the model bench bisects on either side to 3.75 ps, and phase_window_model times an UP-only pulse against the first and a DN-only pulse against the second. The model bench writes qp at each controller trim and qi from its transfer runs, so the model locks at the transistors' static error (within 0.015 ps in step_tb at the three corners). phase_window is recentred with mirrored restore stacks and its own discharge resistor for each sign. Its trips move from 133.6 / 91.4 ps (tt) and 176.6 / 108.4 ps (ss) to 113.0 / 108.3, 126.0 / 110.3 and 80.9 / 80.4 ps at tt, ss and ff. The lock logic's 64-cycle count is unchanged. No transistor row reads out_of_window, which ends in a 5 fF load in the transistor decks.
     - model bench at the three corners, commit 31e715f, project row window_balance (window_asymmetry_pct 4.2, 13.2 and 0.6% against at most 20%); fe_pfd block bench at the three corners; logic bench on the new file (19 cases, commit a7895ef); pump bench at ss_125c_1v71 (static phase error at most 22.4 ps over 16 samples), spur bench at ss_125c_1v71, settle bench and lock bench (12.53 ps) at tt_27c_1v80 on the recentred cell; tests/test_phase_window_model.py, tests/test_params.py, tests/test_model_slopes.py and tests/test_model_step.py (each side its own edge in either order, missing or garbled edges, the tables' known answers, the model's lock at the static error of synthetic and fitted tables).
   * - G5
     - lock_vi_return divides by the distance from the calibration's vi, not from the lock point.
     - minor
     - The lock value comes from the pumped tail: the steady vp shift is the intercept of vp - vcm on dvi/dt, Kvp comes from the carrier of the same blocks, and vi's lock value is the calibrated one less Kvp times the shift over Kvi. The row takes the smaller of the returns to that value and to the calibrated one, because with a dead integral path the tail's value lands at the start. On the check run of commit d58437c (code 1 and trim 2'b10 at ss) the same reading gives shifts of -14.0, -14.4 and -14.1 mV, lock values 8.3 to 10.7 mV above the calibrated ones and returns of 64.5 to 66.0% in place of 75.2 to 76.7%, as the finding expected.
     - lock bench, row lock_vi_return at every corner, with lock_vp_shift_mv and kvp_tail_mhz_per_v printed; unit tests of the tail reading with a known shift of either sign.
   * - G6
     - cp_prop's trim law was written twice, in model/loop.py and the SV pump model, from one tt run.
     - minor
     - The model bench measures cp_prop's DC table and charge slope at each trim that the controller sets, at every corner, into the parameter file (ip TRIM, slope_p TRIM, slope_i), and loop.py, the noise budget and the SV pump model read them from there. The ratio tables are gone.
     - model bench at the three corners (doc/model_fit.md); unit tests of the parameter reader and of step_tb at trims 1 and 2.
