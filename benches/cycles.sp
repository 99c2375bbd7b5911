* Ten reference cycles on transistors from lock, both modes, each with its twin
.option num_threads=1

* RUNS
* Each mode starts on its calibrated code at its lock value of vi, with DIV
* 200 ps late at CLOSE. The twin is the same start with the pumps left off, so
* that its drift can be taken out of the loop's correction.
.control
set run_names = ( cycles_twin_m1 cycles_run_m1 cycles_twin_m0 cycles_run_m0 )
set run_modes = ( 1 1 0 0 )
set run_pumps = ( 0 1 0 1 )
set run_vi_offset = ( 0 0 0 0 )
set run_div_late = ( 200e-12 200e-12 200e-12 200e-12 )
set run_after_close = ( 85e-9 85e-9 85e-9 85e-9 )
.endc

.include $ROOT/benches/loop_start.inc
.end
