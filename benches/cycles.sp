* Ten reference cycles on transistors from lock, both modes, each with its twin
.option num_threads=1

* RUNS
* One calibration a mode, then the twin and the pumped run, each from the
* operating point at the calibrated code and vi with DIV 200 ps late. The twin
* leaves the pumps off, so that its drift can be taken out of the correction.
.control
set run_names = ( cycles_cal_m1 cycles_twin_m1 cycles_run_m1 cycles_cal_m0 cycles_twin_m0 cycles_run_m0 )
set run_modes = ( 1 1 1 0 0 0 )
set run_kinds = ( 0 2 2 0 2 2 )
set run_pumps = ( 0 0 1 0 0 1 )
set run_vi_offset = ( 0 0 0 0 0 0 )
set run_div_late = ( 200e-12 200e-12 200e-12 200e-12 200e-12 200e-12 )
set run_after_close = ( 71e-9 71e-9 71e-9 71e-9 71e-9 71e-9 )
.endc

.include $ROOT/benches/loop_start.inc
.end
