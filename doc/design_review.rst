Design review
=============

The plan was reviewed against the requirements before design work, by working concrete cases through it. A second reading of the plan and the specification added C1 to C3. Each case below held for the plan. The last column names the run that covers it now, or says that nothing covers it yet.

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
     - tank bench, rows tank_mode_ratio, tank_wanted_gain and tank_unwanted_gain at every corner (ratio at least 5.5, secondary alone 0.48 to 1.06). Start-up bench, rows high_mode_purity and low_mode_purity.
   * - R2
     - Once the secondary's reflected reactance is included, C_B = C_A/2 puts the mode ratio at 2.36 or more, outside the bands.
     - blocker
     - The three coupled resonators are solved in each state with their reflected impedance. The sizing settled at C_B near C_A/5 with L_S 7.4 nH.
     - tank bench (both states, codes 0 and 7) and start-up bench frequencies. The band rows wait for the model bench (pending).
   * - R3
     - A three-step search can end outside the integral path's reach, and nothing flags it.
     - major
     - Fourth count on the neighbour, Kvi of at least 300 MHz/V, out-of-range flag at code 0 or 7, TRACK timeout.
     - Kvi 380 MHz/V in the lock bench calibration. The controller and its bench are not built yet (pending).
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
     - fe_pfd block bench for the window. The logic is not built yet (pending).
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
