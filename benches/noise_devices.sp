* Oscillator core devices held at points of the settled cycle
.option num_threads=1
.option sparse
.include @header@
.param gate_step=0

vac acin 0 dc 0 ac 1
racin acin 0 1k

@devices@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
echo "OP BASE"
@currents@
alterparam gate_step=1m
reset
op
echo "OP STEP"
@currents@
alterparam gate_step=0
reset
destroy all
@noise_runs@
quit
.endc
.end
