* Tuning varactors: gate capacitance against gate voltage at their control levels
.option num_threads=1
.include @header@

vsweep gate 0 0

@devices@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vsweep @start@ @stop@ @step@
@writes@
quit
.endc
.end
