Design review
=============

The plan was reviewed against the requirements before design work, by working concrete cases through it. A second reading of the plan and the specification added C1 to C3. The first transistor loop was then read as a whole (netlists, decks, scripts and the waveforms of one full run), which gave F1 to F10, and the blocks' own benches added C4 and N1 to N4. Each case below held for the design it was found in. The last column names the run that covers it now, or says that nothing covers it yet.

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
     - tank bench, rows tank_mode_ratio, tank_wanted_gain and tank_unwanted_gain at every corner (ratio 4.6 to 4.8 over corners, codes and coil Q, against the budget of 2.5; the secondary alone gives 0.45 to 0.66 in the high-mode state and 0.97 to 1.09 in the low-mode state). Start-up bench, rows high_mode_purity and low_mode_purity.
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
     - fe_pfd block bench (overlap 100.6 ps at tt, 123.6 ps at ss_125c_1v71). The pump bench is not built yet (pending).
   * - R5
     - The closed-loop bandwidth exceeds 6 MHz and the margin spread is understated.
     - major
     - The row is the closed-loop -3 dB bandwidth, Ip 320 uA and Ii 60 uA, C2 counted with the varactors, cp_prop trim.
     - model/loop.py (3.64 MHz, 67.8 deg from the planned values). The model bench is not built yet (pending).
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
     - cp_current block bench. The pump bench is not built yet (pending).
   * - C1
     - After the search at high supply the supply falls. The varactors sit on the tank's DC level, which follows vdd, so vi must move out of the pump's range.
     - major
     - The varactor gates are AC coupled to the tank and biased from references made of the bias current and an nfet diode, so they follow neither vdd nor the tank.
     - fixed in vco_core. The run that keeps the code found at one extreme and locks at the other is not built yet (pending, supply_drift_run).
   * - C2
     - pfd and the pumps have no enable, so cp_prop pulls the oscillator during the search and a wrong code can count right.
     - major
     - cp_prop and cp_int have an en input. With it low both currents are off and vp rests at vcm through the filter resistor.
     - cp_pulse block bench, disabled case with REF and DIV at different frequencies.
   * - C3
     - The lock run passes with the integral path dead, because vi starts at its lock value.
     - major
     - The lock run starts vi 60 mV below its lock value and requires it to come back.
     - lock bench, row lock_vi_return (69% of the offset removed in 1 us, 37 ps left). The behavioural loop shows a dead integral path leaving 250 ps. The same run on transistors with the integral pump dead is not done yet (pending).
   * - C4
     - div_rst_n released through a clk_ctl synchroniser never releases, because the tspc_div2 it resets makes clk_ctl.
     - major
     - div_rst_n is the controller's reset passed through. The controller's own flops release through a synchroniser in each clock domain.
     - logic bench (every case starts from reset) and the Icarus reset test.
   * - F1
     - Enabling vco_core from rest drags var_g1 and var_g2 for several hundred ns (var_g1 at -0.33 V 55 ns after enable), so vi stops tuning during the search.
     - major
     - The reference ladder is mirrored from ibias, so it is on whenever the bias is, and built as 16 parallel slices (333 uA) with the same DC values.
     - start-up bench, rows high_enable_settle and low_enable_settle (74 to 101 ns at the three corners against 250 ns). The lock and cycles benches enable the oscillator from rest.
   * - F2
     - The whole transistor lock ran at tt only, with a fixed band code, though it takes under 30 minutes a corner.
     - major
     - The lock bench picks its code by its own calibration at each corner and runs at every corner.
     - lock bench, rows lock_typical and lock_every_corner (43.9, 42.1 and 40.9 ps at tt, ss and ff, codes 2, 1 and 4), and lock_vi_return at every corner (78.9, 73.8 and 69.3%).
   * - F3
     - Ten cycles from lock cannot show a correction while the calibration leaves MHz of frequency error.
     - major
     - A larger start offset and a twin run with the pumps disabled from the same start, whose drift is subtracted.
     - cycles bench, rows high_correction and low_correction: 62.1% and 32.2% at tt, 67.7% and 52.9% at ff, 5.3% and -0.8% at ss (unmet, pending: vp dips after en_pump rises, and the low channel needs vi above 1.3 V there).
   * - F4
     - The divider's range was not held against the highest frequency the band search visits (5.3 GHz at ff).
     - major
     - The div_range bench measures the search top at the corner and drives the divider at 1.05 times it.
     - div_range bench, row divider_range: 0 errors at the three corners with the first secondary (check run of commit 689dbfd); 18 of 18 periods wrong at ss_125c_1v71 after the secondary was resized (check run of commit ef960fc, pending, not traced). The divider also fails at ss, -40 C, 1.71 V with the bias cell's 15 uA (crossings, pending).
   * - F5
     - The tails' headroom was not reread after they grew, and at ss, -40 C, 1.71 V they can leave saturation.
     - minor
     - Reread at every corner and at that crossing. With the bias cell's current every tail is saturated (smallest margin 39 mV at ss_125c_1v71). With 25 uA at the crossing the tails are 20 mV in triode while the tank rows hold. No resize yet; a 200/0.35 PMOS pair fixes it but needs a new bank centre.
     - start-up bench, row core_tail_headroom. Open at the crossing (pending, vco_tail_headroom).
   * - F6
     - The bias current spreads from 15 to 41 uA at the crossings, and Ip and the bandwidth with it.
     - major
     - cp_prop makes its own current from 5/9 vdd over four copies of the filter resistor, so Ip follows neither the bias cell nor the resistor corner (Ip R 3.06 to 3.42 V).
     - cp_current block bench; model/loop.py with the gains measured at the crossings (2.93 to 3.91 MHz, at least 61 deg, doc/crossings.md). The divider still follows the bias cell (crossings, pending).
   * - F7
     - The design review table gave the R1 ratio as at least 5.5, and the lock and cycles decks repeated the same start-up steps with thresholds at 0.9 V.
     - minor
     - Table corrected. One included fragment for the shared steps, thresholds at vdd/2.
     - this table; benches/loop_start.inc.
   * - F8
     - The leaf schematics hold devices and net labels but no wires.
     - major
     - Redrawn with the layouts of the divider cells.
     - not covered yet (pending with the layout work).
   * - F9
     - Kvp is about 210 MHz/V against 150 planned, so the bandwidth was 5.3 MHz at tt and over 6 MHz at ss.
     - major
     - Ip R held by cp_prop's own reference, and trims 2'b00 (high mode) and 2'b11 (low mode) set by the controller.
     - model bench rows high_bandwidth, low_bandwidth, high_phase_margin and low_phase_margin: with trim 2'b00 in both modes the high mode reads 5.29 to 5.63 MHz and the low mode 3.50 MHz at tt and ff, margins 59 deg or more (check run of commit 689dbfd); trim 2'b10 gave 7.35 to 7.74 MHz. The high mode stays near 6 MHz because vcm's source resistance adds to R (N2).
   * - F10
     - A mode write while the oscillator runs could leave the old mode established.
     - none
     - None needed. 50 to 80 ns after the write the new mode is established and the old one is at least 74 dB down at tt, ss_125c_1v71 and ff_m40c_1v89.
     - start-up deck variant at code 2 (doc/vco.md), run before the bias filters went in; with them a mode write while en stays high would leave the tail current low while the filter recharges, so the controller's drop of en_vco in PRESET is now required. The model's oscillator hands over startup_s after a mode write, and its mode assertion fires in the logic bench's wrong_mode case.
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

