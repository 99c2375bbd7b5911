* Whole transistor loop at 4.80 GHz settling from a phase and vi error
.option num_threads=1

* LOCK RUN
* Calibrated code, vi 60 mV below its lock value and DIV 300 ps late, then
* 0.8 us with the pumps on, in the transient that calibrated it.
.control
set run_names = ( lock_run )
set run_modes = ( 1 )
set run_kinds = ( 1 )
set run_pumps = ( 1 )
set run_vi_offset = ( -0.06 )
set run_div_late = ( 300e-12 )
set run_after_close = ( 0.8e-6 )
.endc

.include $ROOT/benches/loop_start.inc
.end
