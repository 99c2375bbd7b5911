# Benches and their CPU time

signoff gives every bench run one core and starts the runs in the order of the rows, so the limits list the whole-transistor lock rows first and the lock runs set the critical path. Every bench has `minutes` at about twice its slowest measured run, so a run that hangs fails on its own time-out. The bound that these caps allow on CI's time is printed by `python3 ../shared/tools/ci_budget.py` from the project's root.

## Benches in signoff/

| Bench | What it runs | Rows | Corners |
|---|---|---|---|
| lock | whole transistor deck from the operating point with a preset code and vi, calibration on fb, then 0.8 us from a 300 ps phase error and a 60 mV vi offset (doc/lock.md) | lock_typical, lock_every_corner, lock_vi_return | 3 |
| cycles | whole transistor deck, in each mode one calibration, a twin run with the pumps off and the pumped run, ten reference cycles from 200 ps off (doc/lock.md) | power, output_swing, counts, corrections | 3 |
| startup | oscillator, bias, cml_out and divider, both modes at codes 0 and 7, purity over 50 to 80 ns; headroom at the operating point; divider with the tail off (doc/vco.md) | mode purity, core_tail_headroom, silent_divider | 3 |
| enable | the same deck at code 4, enabled from rest, 300 ns a mode (doc/vco.md) | high_enable_settle, low_enable_settle | 3 |
| tank | linear tank with the coupling pair in both states, codes 0 and 7, coil Q 10 and 12 | tank_mode_ratio, tank_wanted_gain, tank_unwanted_gain | 3 |
| cp_pulse | pumps and filter, one pulse each way, and both pumps disabled (doc/pumps.md) | pumps_off_vp, pumps_off_vi | 3 |

The swapped-varactor fault reruns the tank bench, the shortest one that shows it.

## CPU table

CPU minutes on one core, one bench at one corner, `signoff sim signoff/spectrumpair.toml BENCH --corner CORNER` on the 8-core machine of 2026-12-23 with four to six other simulations running. The budget is the architecture's for one corner.

| Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Budget | Cap (minutes) | Run |
|---|---|---|---|---|---|---|
| lock | 21.8 | 14.9 to 15.6 | 19.4 | 24 | 44 | benches of the lock and cycles work (loop_start.inc of commits d6daaa8 at tt and ff, fb9d834 at ss) |
| cycles | 10.6 | 10.1 | 10.3 | 11 | 22 | commit fb9d834 |
| startup | 4.1 | 4.0 | 3.9 | 8 | 8 | commit 5d18d27 |
| enable | 4.7 | 4.5 | 4.9 | 3 | 10 | commit 581a76a at tt, 1554bda at ss and ff |
| tank | 0.10 | 0.10 | 0.12 | 2 | 1 | commit 74e6546 (the deck is unchanged since) |
| cp_pulse | 1.9 | 2.0 | 2.0 | 2 | 4 | commit 74e6546 (the deck is unchanged since) |

The enable bench runs 300 ns a mode so that it can read a settling time up to the row's 250 ns with a 50 ns settled stretch after it, which puts it 1.5 to 1.9 minutes over its budget of 3.

With these caps the rows take at most 44 minutes on 8 cores and the fault at most 1 more (ci_budget.py). The sum of the measured runs is about 170 CPU-minutes.

## Outside signoff/

The model, settle, pump, spur, div_range and logic benches are in benches/blocks.toml with the block benches, and their rows stand in signoff/pending until they join signoff/. Their CPU was measured on the earlier oscillator and is well over the architecture's budgets (model bench 50 to 56 minutes a corner, pump bench about 4 minutes a sample, on the machine of 2026-12-22).
