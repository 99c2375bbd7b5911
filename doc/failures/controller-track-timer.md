# controller: TRACK never reached its settling wait

The end of a count window was decoded from the shared state timer alone (timer = 142), so it also fired in TRACK and reset the timer there every 143 cycles. The timer never reached the 150-cycle settling wait, lock never rose, and the 375-cycle time-out never fired either, so the controller sat in TRACK for ever. An Icarus run of the controller with a stand-in oscillator showed it on the first cold start (state 6 and no lock after 30 us).

The window decodes are now qualified by SEARCH or CHECK. The same run then locked, and with out_of_window held high it reached CAL_FAIL with reason 5 five microseconds after CLOSE.
