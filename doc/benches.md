# Benches and their CPU time

signoff gives every bench run one core and starts the runs in the order of the rows, so the limits list the whole-transistor lock rows first and the lock runs set the critical path. Every bench has `minutes` at about twice its slowest measured run, so a run that hangs fails on its own time-out. The bound that these caps allow on CI's time is printed by `python3 ../shared/tools/ci_budget.py` from the project's root.

## Benches in signoff/

| Bench | What it runs | Rows | Corners |
|---|---|---|---|
| lock | whole transistor deck from the operating point, the controller's band search at vi = vcm and a vi calibration on fb, cp_prop at the controller's trim, then 0.8 us from a 300 ps phase error and a 60 mV vi offset (doc/lock.md) | lock_typical, lock_every_corner, lock_vi_return | 3 |
| cycles | whole transistor deck, in each mode one calibration with the controller's band search and trim, a twin run with the pumps off and the pumped run, ten reference cycles from 200 ps off (doc/lock.md) | power, output_swing, counts, corrections | 3 |
| settle | in each mode a transistor fit of the oscillator and divider, the PFD and pumps' charge against phase error, and one settling run on the transistor front end, pumps and filter with the fitted stand-ins, a 20 ps and then a 300 ps phase step, each compared with step_tb (doc/loop.md, doc/model.md) | high_settling, low_settling, high_model_agreement, low_model_agreement, high_small_step_agreement, low_small_step_agreement | 3 |
| startup | oscillator, bias, cml_out and divider, both modes at codes 0 and 7, purity over 50 to 80 ns; headroom at the operating point; divider with the tail off (doc/vco.md) | mode purity, core_tail_headroom, silent_divider | 3 |
| enable | the same deck at code 4, enabled from rest, 300 ns a mode (doc/vco.md) | high_enable_settle, low_enable_settle | 3 |
| tank | linear tank with the coupling pair in both states, codes 0 and 7, coil Q 10 and 12 | tank_mode_ratio, tank_wanted_gain, tank_unwanted_gain | 3 |
| cp_pulse | pumps and filter, one pulse each way, and both pumps disabled (doc/pumps.md) | pumps_off_vp, pumps_off_vi, int_pump_balance | 3 |
| pump | PFD, both pumps, filter and phase window with vi held at 0.5, 0.9 and 1.3 V, searching the offset of zero cp_int charge, 16 mismatch samples (doc/pumps.md) | static_phase_error | 3 |
| spur | PFD, both pumps, filter and phase window with vp and vi free, in each mode at the lock point of the model fitted at ss_125c_1v71 and the controller's trim, ripple on vp and vi over four cycles with the fitted gains (Charge pumps, loop filter and bias, section "Reference spur (spur bench)") | high_ref_spur, low_ref_spur | ss_125c_1v71 only |
| logic | the controller RTL in the real-number model on model/params_tt.txt, 23 cases, and the Icarus reset test (doc/model.md) | logic_bench, logic_cases, logic_reset | one, no corners |
| model | every leaf cell: a tuning ramp a mode, Kvp, start-up, divider, pumps at each controller trim, filter, PFD and a charge transfer run a trim; the fitted file, the loop at every serving code, cold starts in Icarus and at tt the noise budget (doc/model.md) | band, overlap, bandwidth, margin, cold start and jitter rows, divider_range, high31_cold_start, charge_slope_ratio | 3 |

The swapped-varactor fault reruns the tank bench, the shortest one that shows it, the watchdog fault of the controller reruns the logic bench, and the cp_int sink fault reruns cp_pulse at the three corners, because it names int_pump_balance. It named high_jitter before, which reran the model bench at tt_27c_1v80 alone after the rows (about 14 minutes).

## Drawn cells

cml_div23 and tspc_div23 have their own configurations. `make signoff` runs signoff/tspc_div23.toml after the models configuration; layout/cml_div23.toml waits outside signoff/ (doc/layout.md). Each has one bench, `count`, on the extracted cell at the three corners, and tspc_div23 has the layout fault tb_pullup_open, which reruns its lvs check.

| Configuration | Bench | What it runs | Rows | Cap, min |
|---|---|---|---|---|
| layout/cml_div23.toml | count | div_buffer from a tank stand-in at 2.3 and 5.5 GHz into the extracted cell, a tspc_div23 as load, both ratios (doc/layout.md) | cml_div23_count | 1.0 |
| signoff/tspc_div23.toml | count | two kit inverters from a pulse at 0.7 and 2.75 GHz into the extracted cell, the next tspc_div23 as load, both ratios (doc/layout.md) | tspc_div23_count | 0.6 |

A run of each took 23 to 25 CPU-seconds a corner for cml_div23 and 11 to 14 for tspc_div23, and the whole `signoff run` of each 27 and 22 s of wall time on 8 cores (commit 1513816).

## CPU table

CPU minutes on one core for one corner. The development runs are `signoff sim signoff/spectrumpair.toml BENCH --corner CORNER`, one bench at one corner, on the 8-core machine of 2026-12-23 with four to six other simulations running. The check runs are `.ci/run` on clean clones of commits 7618ff6 and cf270ec with an empty HOME on the same machine, where every run had a core of its own; their figures are the time from each run's deck to its last output. The two commits run the same decks and printed the same figures, yet the second run was slower by about a third on the lock and cycles benches and by up to 42% on the short ones, which shows how much one machine's speed moves from hour to hour. The caps are about twice the slowest of the three figures. The budget is the architecture's for one corner.

| Bench | Corner | Development run, CPU min | First check run, min | Second check run, min | Budget | Cap |
|---|---|---|---|---|---|---|
| lock | tt_27c_1v80 | 21.8 (commit d6daaa8) | 17.8 | 21.1 | 24 | 46 |
| lock | ss_125c_1v71 | 15.6 (commit fb9d834) | 16.4 | 21.4 | 24 | 46 |
| lock | ff_m40c_1v89 | 19.4 (commit d6daaa8) | 17.9 | 22.9 | 24 | 46 |
| cycles | tt_27c_1v80 | 10.6 (commit fb9d834) | 10.0 | 14.1 | 11 | 28 |
| cycles | ss_125c_1v71 | 10.1 (commit fb9d834) | 9.8 | 12.8 | 11 | 28 |
| cycles | ff_m40c_1v89 | 10.3 (commit fb9d834) | 10.6 | 14.1 | 11 | 28 |
| settle | tt_27c_1v80 | 4.9 (commit aeb9222) | | | 8 | 12 |
| settle | ss_125c_1v71 | 5.9 (commit aeb9222) | | | 8 | 12 |
| settle | ff_m40c_1v89 | 5.3 (commit aeb9222) | | | 8 | 12 |
| startup | tt_27c_1v80 | 4.1 (commit 5d18d27) | 4.1 | 5.1 | 8 | 13 |
| startup | ss_125c_1v71 | 4.0 (commit 5d18d27) | 4.2 | 4.8 | 8 | 13 |
| startup | ff_m40c_1v89 | 3.9 (commit 5d18d27) | 4.5 | 6.3 | 8 | 13 |
| enable | tt_27c_1v80 | 4.7 (commit 581a76a) | 4.8 | 6.8 | 3 | 14 |
| enable | ss_125c_1v71 | 4.5 (commit 1554bda) | 4.8 | 5.7 | 3 | 14 |
| enable | ff_m40c_1v89 | 4.9 (commit 1554bda) | 5.0 | 6.1 | 3 | 14 |
| tank | tt_27c_1v80 | 0.10 (commit 74e6546) | 0.12 | 0.1 | 2 | 1 |
| tank | ss_125c_1v71 | 0.10 (commit 74e6546) | 0.13 | 0.08 | 2 | 1 |
| tank | ff_m40c_1v89 | 0.12 (commit 74e6546) | 0.10 | 0.15 | 2 | 1 |
| cp_pulse | tt_27c_1v80 | 1.9 (commit 74e6546) | 2.2 | 2.1 | 2 | 5 |
| cp_pulse | ss_125c_1v71 | 2.0 (commit 74e6546) | 2.2 | 2.2 | 2 | 5 |
| cp_pulse | ff_m40c_1v89 | 2.0 (commit 74e6546) | 2.1 | 2.2 | 2 | 5 |
| logic | tt_27c_1v80 (no corners) | 0.81 (commit c739dc5) | | | 3 | 2 |
| pump, a sample | tt_27c_1v80 | 0.37 mean, 0.45 largest (commit 38223cc) | | | | 1 |
| pump, a sample | ss_125c_1v71 | 0.38 mean, 0.44 largest (commit 38223cc) | | | | 1 |
| pump, a sample | ff_m40c_1v89 | 0.41 mean, 0.45 largest (commit 38223cc) | | | | 1 |
| spur | ss_125c_1v71 | 1.06 (commit 89dcdc8) | | | 3 | 2.5 |
| model | tt_27c_1v80 | 12.8 (commit 8f56373) | | | 12 | 18 |
| model | ss_125c_1v71 | 7.9 (commit 8f56373) | | | 6 | 18 |
| model | ff_m40c_1v89 | 8.3 (commit 4c6b013) | | | 6 | 18 |

The tank and cp_pulse decks did not change after commit 74e6546. The enable bench runs 300 ns a mode so that it can read a settling time up to the row's 250 ns with a 50 ns settled stretch after it, which puts it 1.5 to 3.8 minutes over its budget of 3. The cycles bench stays within its 11 minutes in the development runs and the first check run, and took 12.8 to 14.1 minutes in the slower second one.

The first check run took 18 minutes 39 seconds of wall time on 8 cores and 116 CPU-minutes in all, the second 24 minutes 7 seconds (both SIGNOFF OPEN: every failed item is on the pending list; the fault check 7 and 12 seconds). A third check run, of commit 31ddeda, which only raised the caps to the values above, printed the same figures in 21 minutes 52 seconds, with lock runs of 19.6 to 20.7 minutes and cycles runs of 12.4 to 12.8. A fourth, of commit e27e60e, which counts the cycles bench's DIV edges by phase and makes the measurement scripts fail without the corner's supply, printed the same figures in 21 minutes 4 seconds. A fifth, of commit 73934fd, which adds the logic bench and the controller fault, printed the same transistor figures in 17 minutes 11 seconds, with the logic bench at 0.93 minutes and the two faults checked in 55 seconds. The caps allow at most 46 minutes for the rows and 2 for the faults (ci_budget.py, bound 48 minutes).

A check run of commit d58437c (`.ci/run` on a clean clone with an empty HOME, with up to six other simulations at low priority on the machine) took 37 minutes 29 seconds of wall time and 175 CPU-minutes: the rows 1478 s and the three faults 701 s, of which the model fault's rerun at tt_27c_1v80 was the longest. Read as the time from each run's deck to its last output, the lock runs took 17.8, 15.7 and 17.8 minutes at tt, ss and ff, the cycles runs 10.3, 8.4 and 10.1, enable 4.3, 4.1 and 4.4, startup 3.9, 3.8 and 4.3, cp_pulse 1.8 each, tank 0.1 each and the pump samples at most 39 s. The model bench printed cpu_s of 665, 405 and 437 s and the settle bench 273, 292 and 286 s.

The check run of commit abd983f, the first with the band search and the controller's trims in the lock and cycles benches, ran with three other simulations on the machine at low priority and took 51 minutes 55 seconds (rows 2280 s, faults 742 s). Its lock runs took 28.7 to 31.2 minutes of wall time and its cycles runs 21.1 to 25.0, against 15.7 to 17.8 and 8.4 to 10.3 in the check run of d58437c, while the model bench's own CPU count rose only from 665 to 768 s at tt. A lock run at tt of commit e5d5d50 under `/usr/bin/time` then took 1144 CPU-seconds (19.1 minutes, 98% of a core, with two to four other simulations on the machine), so the search adds about 1.5 CPU-minutes to the lock run and the rest of that wall time was the machine's load. Its spur run gave no value, because the deck lost its script path to ngspice's lowercasing (doc/failures/spur-deck-lowercased-path.md).

The check run of commit 491f0c2, with nothing else on the machine, took 47 minutes 2 seconds and 238 CPU-minutes: the rows 1805 s and the three faults 836 s. The lock runs took 21.5 to 22.3 minutes from deck to last output, the cycles runs 14.5 to 15.5, the model bench printed 840, 524 and 561 CPU-s and the settle bench 344, 352 and 336 s. That is over the 45 minutes that CI should stay under. The model fault's rerun at tt_27c_1v80 (about 14 minutes, a third of it the noise budget) runs alone after the rows, so it sets the last quarter of the wall time. The next step aims that fault at a shorter bench or shortens the model bench at tt before anything is added to the rows. Two candidates were tried on a copy of commit 96052a2 with the fault patch applied, at tt_27c_1v80. The pump bench's search then ends 173.5 ps from zero charge and gives no value, which signoff does not count as a catch. The cp_pulse bench prints vi_offset_ps = 369.4 (net cp_int charge per cycle over the nominal Ii, at zero offset) in 2.1 minutes, against -0.61, 1.04 and -1.17 ps at tt, ss and ff on the clean cells (check run of d58437c), so a project row on that figure would catch the fault with a figure of its own.

Commit 8163121 adds that row (int_pump_balance, -10 to 10 ps) and aims the fault at it. Its check run (`.ci/run` on a clean clone, with helpers editing schematics and drawing layouts on the machine at the same time) took 42 minutes 32 seconds and 257 CPU-minutes: the rows 2120 s and the three faults 270 s. The clean cp_pulse runs printed -0.61, 1.04 and -1.17 ps at tt, ss and ff, and the fault runs 369.4, 319.4 and 412.5 ps. Every other figure is the same as in the check run of 491f0c2.

The check run of commit e4147e0, with the redrawn schematics and the tspc_div23 configuration, took 42 minutes 0 seconds on 8 cores with nothing else on the machine: the models configuration's rows 2100 s and its faults 244 s, tspc_div23's whole run under a minute. Two earlier check runs of that day were stopped: the one of d2bb9c6 (divider cells extracted in the loop, resized cml_div23) had a lock run at ff_m40c_1v89 hanging in ngspice's transient operating point after 31 CPU-minutes, and the one of 9a37c37 (stepping options in every simulation) stopped its lock and cycles runs at tt with no operating point with the core biased (doc/failures/ff-operating-point-after-divider-resize.md).

## Outside signoff/

The pump bench runs 16 samples at each corner, each as its own run under the cap. Its means are the user time of `signoff sim ... --samples 16 -j 1` over 16, and its largest figures are the ngspice elapsed time of the slowest sample (run_s), with one to three other simulations on the machine. Its cap of 1 minute is about twice the slowest sample (27.1 s). With it the caps allow at most 49 minutes for the rows and 2 for the faults (ci_budget.py, bound 51 minutes).

The model bench is in signoff/ with a cap of 28 minutes, about twice its slowest run below. In `make model-fit` at commit af5a0c2, with the three corners side by side and up to four other simulations on the machine, it took 10.7 CPU-minutes at tt_27c_1v80 (of which 4.2 for the noise budget), 6.2 at ss_125c_1v71 and 6.8 at ff_m40c_1v89. The budgets are 12, 6 and 6, so ss and ff run over theirs by up to 0.8 minutes. The tuning ramps take about half of each run and the PFD bisection a sixth (doc/model_fit.md gives every stage). The charge transfer runs, one at each controller trim, add 62 to 70 CPU-seconds a corner (31 to 36 s a run), and the pump sweeps at the second trim a few seconds. With them the bench took 12.8 CPU-minutes at tt (4.6 of them the noise budget, commit 8f56373), 7.9 at ss (8f56373) and 8.3 at ff (4c6b013), with three to six other simulations on the machine, so ss and ff now run about 2 minutes over their budgets. With the vcm gate filter in the bias cell, the run at tt of commit 569cc87 took 15.0 CPU-minutes (5.4 of them the noise budget) with five to seven other simulations on the machine. The model fault now reruns the bench once, at tt_27c_1v80, so it takes at most 28 minutes under the caps. The spur bench stays in benches/blocks.toml, and its CPU was measured on the earlier oscillator.

The settle bench is in signoff/ with a cap of 12 minutes, about twice its slowest run. Its development runs (commit aeb9222) ran two at a time with the load average at 5 to 7 on the 8 cores. The fit takes 128 to 181 s of each, the transfer runs 42 to 46 s, the two settling runs 120 to 136 s, the pump sweeps 5 to 8 s and Icarus under 1 s (doc/model.md, section "Results"). Its run at tt of commit 569cc87 took 343 CPU-seconds (fit 134, transfer 50, settling runs 151). With the settle bench and the model cap of 28 minutes the caps allow at most 68 minutes for the rows and 28 for the faults (ci_budget.py, bound 96 minutes). The spur bench's cap of 2.5 minutes leaves that bound at 96 minutes.

Of the block benches, fe_widths took 30 CPU-seconds and pump_width 18 at tt_27c_1v80 (commit b6cc54b).
