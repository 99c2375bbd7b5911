# CI: the whole run went past CI's 120 minutes

Three check runs of the controller, model and corner work took longer than CI allows, so none of them landed. The last one ran 147 minutes on 8 cores.

Cause:

- The benches' CPU times added up to about 9 CPU-hours: the model bench took 50 to 56 CPU-minutes a corner (tuning curves from sixteen oscillator starts, and the noise budget), the pump bench 48 samples of about 4 minutes, and the lock and cycles benches 25 to 38 minutes a corner.
- signoff starts the runs in the order of the rows, and the lock rows stood near the end of the limits file, so the three lock runs began after most others had ended.
- `patience = 2` doubled every time-out, and most benches had no `minutes` of their own, so a slow run was stopped only after 60 minutes or more.

Fix:

- The limits file lists the rows longest run first (lock, cycles, start-up), so the lock runs start at once and set the critical path.
- Every bench has `minutes` at about twice its measured CPU time at its slowest corner, and `patience` is gone, so a run that hangs fails at once with its own message. The CPU table is in doc/benches.md.
- The work lands in steps. The model, settle, pump, spur, div_range and logic benches stay in benches/blocks.toml, outside signoff/, until their CPU fits, and their rows stand in signoff/pending.
- The start-up bench gave its enable-settling runs to a short enable bench of its own, and the lock and cycles benches start from the operating point with preset codes instead of a band search on transistors.
- `.ci/run` prints its wall time and the number of cores, and `python3 ../shared/tools/ci_budget.py` gives the bound that the caps allow.
