# Loop

The loop is an integer-N charge-pump PLL with two paths that add in the oscillator. The proportional pump drives vp, where R = 10 kohm to vcm sets the proportional gain and C2 adds the ripple pole. The integral pump drives vi on C_I. With the PFD gain Ip/(2 pi) and the oscillator gain 2 pi Kv, the factors of 2 pi cancel and the open loop is

    T(s) = [Kvp Ip R / (1 + s R C2') + Kvi Ii / (s C_I)] e^(-s T_ref/2) / (N s)

with Kv in Hz/V and s in rad/s. C2' is C2 plus the proportional varactors on vp (0.35 pF). The delay term is half a reference period of PFD sampling. The figures below come from model/loop.py, which evaluates T(s) on the frequency axis and gives time responses from a sixth-order Pade form of the delay.

| Quantity | High mode | Low mode |
|---|---|---|
| N | 32 | 16 |
| Kvp, Kvi | 150, 300 MHz/V | 75, 150 MHz/V |
| Ip, Ii | 320, 60 uA | 320, 60 uA |
| R, C2', C_I | 10 kohm, 1.45 pF, 20 pF | 10 kohm, 1.45 pF, 20 pF |
| f_ref | 150 MHz | 150 MHz |

## Loop numbers

The bandwidth is the closed-loop -3 dB frequency of the output phase transfer N T/(1 + T), taken against its DC value N. Both modes give the same numbers because Kvp, Kvi and N all halve together in the low mode.

| Figure (`python3 model/loop.py`) | High mode | Low mode |
|---|---|---|
| unity-gain crossover | 2.41 MHz | 2.41 MHz |
| closed-loop -3 dB bandwidth | 3.64 MHz | 3.64 MHz |
| phase margin | 67.8 deg | 67.8 deg |

`python3 model/loop.py --settling` adds the model's response to the lock run cases. A 300 ps phase step with vi at its lock value falls below 100 ps after 0.07 us and below 10 ps after 0.79 us. The slow part of the response is the integral path's zero near 0.3 MHz, so the residual error at 0.5 to 1 us is set mostly by how far vi starts from its lock value.

## Loop centre

The fitted oscillator gains put the loop well above the planned numbers. With the model bench's tt file on the present oscillator and the earlier cp_prop (commit 2bf2395), at 2'b00 of the earlier trim law in both modes, loop.py gave 5.67 to 5.92 MHz in the high mode and 3.64 to 3.75 MHz in the low mode. The low mode has about two thirds of the high mode's Kvp/N, so one trim code cannot centre both modes. We therefore gave cp_prop trim steps that serve the mode (doc/pumps.md) and the controller sets 2'b01 (155 uA at tt) in the high mode and 2'b10 (243 uA) in the low mode. Each mode keeps a code on either side of its own, 0.77 and 1.56 times its current in the high mode and 0.64 and 1.13 times in the low mode.

The table gives the closed-loop bandwidth over every code that serves the channel and the least phase margin among them, from `python3 scripts/loop_centre.py`. Its inputs are as follows:

- tt_27c_1v80: model/params_tt.txt, the model bench at tt on the present oscillator and cp_prop (commit 5960e2a), with Ip scaled by the trim law of model/loop.py.
- ss_125c_1v71 and ff_m40c_1v89: R, C2', C_I, Ip, Ii and Kvp of the model bench at those corners on the earlier oscillator and cp_prop (doc/model_fit.md), with Ip scaled from the earlier cell to the present one (242.5 over 322.6 uA at 2'b10, cp_current at tt) and then by the trim law. Kvi is taken from the tt file's tuning curves, because the present oscillator has not been fitted at ss or ff.
- Crossings: the gains of the signoff corner with the same devices. R, C2', C_I and Ip are scaled by their cp_current ratios to that corner, and Ii by the bias_start ratio, because cp_int follows the bias cell. The cp_current and bias_start runs are those of doc/pumps.md (commit a69d6ff).

| Corner | High, N = 32 | High, N = 31 | Low, N = 16 |
|---|---|---|---|
| tt_27c_1v80 | 3.62 to 3.77 MHz, 62.0 deg | 3.74 to 3.88 MHz, 62.2 deg | 3.65 to 3.76 MHz, 64.3 deg |
| ss_125c_1v71 | 3.34 to 3.50 MHz, 58.2 deg | 3.44 to 3.58 MHz, 58.5 deg | 3.17 to 3.29 MHz, 61.2 deg |
| ff_m40c_1v89 | 3.44 to 3.61 MHz, 65.8 deg | 3.56 to 3.71 MHz, 66.1 deg | 3.37 to 3.49 MHz, 68.4 deg |
| ss_m40c_1v71 | 3.04 to 3.14 MHz, 64.3 deg | 3.15 to 3.24 MHz, 64.3 deg | 2.90 to 2.98 MHz, 66.4 deg |
| ff_125c_1v71 | 3.43 to 3.70 MHz, 57.6 deg | 3.53 to 3.77 MHz, 58.5 deg | 3.28 to 3.48 MHz, 62.1 deg |
| ss_125c_1v71_rclow | 3.40 to 3.69 MHz, 56.4 deg | 3.50 to 3.76 MHz, 57.3 deg | 3.14 to 3.37 MHz, 60.8 deg |
| ff_m40c_1v89_rchigh | 3.58 to 3.66 MHz, 63.3 deg | 3.70 to 3.77 MHz, 63.1 deg | 3.55 to 3.61 MHz, 64.6 deg |

Over the three corners the loop stays within 3.17 to 3.88 MHz with at least 58 degrees, and over the crossings within 2.90 to 3.77 MHz with at least 56 degrees. The geometric centre of all of it is 3.35 MHz, a factor 1.7 inside either limit of 2 to 6 MHz. The tt point sits slightly above 3.5 MHz because ss and the cold crossing fall below it.

The table above was made from the DC pump currents, before scripts/loop_centre.py took the charge slopes. Near lock the present front end and pumps deliver 3.2 to 3.6 times the DC charge per picosecond (model bench transfer runs, doc/model_fit.md), and the same loop then reads 8.8 to 12.5 MHz with 38 to 50 degrees. The trims are to be centred again once the front end is repaired and the slopes fall toward the DC currents.

The spread that remains is a factor 1.34, and the trim change does not narrow it. It comes from three sources:

- Ip R follows the supply through the 5/9 vdd reference (-9% to +7% over the crossings).
- Kvp differs by corner (215 and 211 MHz/V at ss and ff against 237 at tt on the earlier oscillator).
- Ii follows the beta multiplier (35 to 102 uA). It moves the bandwidth by a few percent but sets the least margins at the two hot crossings, where it is 1.6 and 1.7 times its tt value.

Note that these figures assume the Kvp and Kvi of the corners scale from one fitted file. The model bench's fit at each corner on the present oscillator replaces them, and its rows judge the result. model/loop.py and the model bench still use the DC pump currents, while the small-signal charge near lock is larger (doc/pumps.md), so the bandwidth in the transistor loop can be higher than listed.

## Behavioural loop bench

benches/loop_behav.sp closes the loop around the subcircuits in spice/behavioural.spice. Each stand-in has the ports of the transistor cell that will replace it, so the cells can go in one at a time.

| Subcircuit | Ports | Content |
|---|---|---|
| osc_behav | vp vi vcm phase out_p out_n vdd vss | f = f0 + Kvp (vp - vcm) + Kvi (vi - vi0), integrated on a 1 F capacitor. phase is the oscillator phase in cycles (1 V per cycle), out_p and out_n are tanh edges at the oscillator frequency. cvp on vp for the proportional varactors (0.35 pF unless set) and cvi on vi (none unless set). |
| div_behav | phase div vdd vss | Reads phase directly and rises each time it passes a multiple of n, so the deck needs no 4.8 GHz time steps. delay moves every edge by a fixed time (0 unless set). Edges about 60 ps (10 to 90%). |
| pfd_behav | ref div up dn upb dnb vdd vss | XSPICE tri-state PFD, threshold vdd/2, 30 ps output edges. The reset path gives a 101 ps UP and DN overlap at zero phase error. |
| cp_prop_behav | up dn upb dnb vp ibias trim0 trim1 en vdd vss | Ip scaled by the ibias current (25 uA nominal), code trim[1:0] = 2 gives 320 uA, 12.5% a code. Soft compliance 0.1 V from each rail. |
| cp_int_behav | up dn upb dnb vi ibias en vdd vss | Ii = 60 uA at 25 uA bias, otherwise as cp_prop_behav. An ibias of zero gives a dead pump. |
| loop_filter_behav | vp vi vcm preset vdd vss | Kit devices: res_high_po_1p41 (L = 42.22 um), cap_mim_m3_1 for C2 (23.26 um square) and C_I (20 units of 22.2 um square), and a transmission gate with its inverter for the preset. |

The parameters f0, kvp, kvi, vi0 and n are subcircuit parameters, so a bench can set them from a fit at its corner. In loop_behav.sp f0 is N times f_ref and vi0 is vi_lock (0.9 V), so vi locks at vi_lock. loop_behav_filter.sp measures the filter from its small-signal impedances. The high-mode loop numbers with those values, and with the pumps and oscillator gains left at nominal, are in the last columns.

| Corner (loop_behav_filter.sp) | R | C2 | C_I | Crossover | Bandwidth | Margin |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 10.00 kohm | 1.10 pF | 19.98 pF | 2.41 MHz | 3.64 MHz | 67.8 deg |
| ss_125c_1v71 | 11.97 kohm | 1.24 pF | 22.47 pF | 2.79 MHz | 4.55 MHz | 63.8 deg |
| ff_m40c_1v89 | 8.36 kohm | 0.97 pF | 17.63 pF | 2.07 MHz | 2.96 MHz | 68.6 deg |

The corner columns come from crossover, bandwidth and phase_margin in model/loop.py with r, c2 (plus 0.35 pF) and c_int replaced by the measured values. They show the spread that the kit's R and C corners alone bring, before any Kv or pump spread.

The reference is a 150 MHz pulse with 200 ps edges through 50 ohm into 200 fF. The oscillator phase is offset so that DIV crosses vdd/2 phase_error after the first REF edge (initial_ps reads 299.8 ps for 300 ps). vi is set by .ic to vi_lock + vi_offset and vp starts at vcm.

`settled_ps` is the largest |DIV - REF| offset of the rising vdd/2 crossings at the PFD inputs over the last ten reference cycles of the run. For each of the last ten REF edges the deck takes the DIV edge within half a period of it, and it prints an error instead of a figure when an edge is missing. It also prints `vi_error_mv`, the mean of vi over the last ten cycles less vi_lock, and the UP and DN widths of the last full cycle.

The time step is held to 2 ps (tmax) because adc_bridge sees each crossing only at the next time point. At 0.5 us the phase step reads 28.0 ps with 10 ps steps, 23.9 ps with 5 ps, 21.6 ps with 2 ps and 21.3 ps with 1 ps.

## Settling results

Every run is benches/loop_behav.sp at tt_27c_1v80 with phase_error = 300p, with the mode set by n, kvp and kvi (high: 32, 150e6, 300e6; low: 16, 75e6, 150e6) and the other settings as listed. The model column is `python3 model/loop.py --settling`, which takes the same window from the continuous error. CPU is ngspice's transient analysis time for the run, on a machine shared with other jobs.

| Mode | Settings | settled_ps | Model (ps) | vi from lock at end (mV) | CPU (s) | Time steps |
|---|---|---|---|---|---|---|
| high | tstop=0.5u | 21.6 | 21.3 | +4.3 | 24 | 252k |
| high | tstop=0.7u | 13.7 | 14.0 | +2.8 | 34 | 353k |
| high | tstop=1u | 7.4 | 7.5 | +1.5 | 52 | 506k |
| high | vi_offset=60m, tstop=0.7u | 97.4 | 97.4 | +19.6 | 34 | 354k |
| high | vi_offset=60m, tstop=1u | 53.0 | 51.9 | +10.4 | 46 | 507k |
| high | vi_offset=-60m, tstop=0.7u | 70.0 | 69.4 | -14.0 | 37 | 354k |
| high | vi_offset=-60m, tstop=1u | 37.4 | 36.9 | -7.4 | 47 | 507k |
| high | vi_offset=60m, ibias_int=0, tstop=1u | 250.6 | 250.0 | +60.0 | 48 | 507k |
| high | vi_offset=-60m, ibias_int=0, tstop=1u | 251.0 | 250.0 | -60.0 | 48 | 507k |
| low | tstop=0.5u | 21.6 | 21.3 | +4.3 | 24 | 252k |
| low | tstop=0.7u | 13.7 | 14.0 | +2.8 | 34 | 353k |
| low | tstop=1u | 7.4 | 7.5 | +1.5 | 50 | 506k |
| low | vi_offset=60m, tstop=0.7u | 97.4 | 97.4 | +19.6 | 40 | 354k |
| low | vi_offset=60m, tstop=1u | 53.0 | 51.9 | +10.4 | 50 | 507k |
| low | vi_offset=-60m, tstop=0.7u | 70.0 | 69.4 | -14.0 | 35 | 354k |
| low | vi_offset=-60m, tstop=1u | 37.4 | 36.9 | -7.4 | 47 | 507k |
| low | vi_offset=60m, ibias_int=0, tstop=1u | 250.6 | 250.0 | +60.0 | 54 | 507k |
| low | vi_offset=-60m, ibias_int=0, tstop=1u | 251.0 | 250.0 | -60.0 | 55 | 507k |

Note that the behavioural loop and the model agree within 1.5 ps on every case. Both modes give the same figures because the loop gain is the same. With the integral pump dead the loop is type 1 and holds the frequency offset with a standing phase error of Kvi dvi / (f_ref Kvp Ip R) = 250 ps, well outside the 100 ps limit, and vi does not move.

## Lock run

We recommend the following for the whole transistor lock run:

- Start vi at the lock value that the corner's oscillator fit predicts for the code in use, within 20 mV, with vp at vcm and DIV 300 ps late.
- Run it 0.7 us. The model then gives 14 ps with vi exact and at most 42 ps with vi 20 mV off, against the 100 ps limit. At 60 mV off the figure is 97 ps, with no margin, so a preset of vi to vcm alone is not enough when the lock value is far from vcm.
- If the fit places vi within 10 mV, 0.5 us is enough (at most 43 ps in the model, 21.6 ps with vi exact in the bench) and saves 48k steps.

At 50 steps a cycle of 4.80 GHz, 0.5, 0.7 and 1.0 us are 120k, 168k and 240k steps, or 6.0, 8.4 and 12 minutes at the estimate of 3 ms a step for the whole deck. The 0.7 us run keeps the length already planned, but its margin comes from the 100 ps limit and not from settling to 10 ps, which the model reaches only at 0.79 us.

| vi start error | 0.5 us | 0.6 us | 0.7 us | 1.0 us |
|---|---|---|---|---|
| 0 mV | 21 ps | 17 ps | 14 ps | 7 ps |
| 10 mV | 43 ps | 34 ps | 28 ps | 15 ps |
| 20 mV | 64 ps | 52 ps | 42 ps | 22 ps |
| 40 mV | 106 ps | 86 ps | 70 ps | 37 ps |
| 60 mV | 148 ps | 120 ps | 97 ps | 52 ps |

The table is the worse sign of each vi error with the 300 ps step, from `python3 model/loop.py --settling` (high mode, the low mode is the same).

## What the bench leaves out

- The pumps are matched and leak nothing, and the PFD is ideal apart from its reset delay, so the static phase error is zero here. It is measured by the pump bench.
- The divider has no delay and the reference goes to the PFD without ref_buffer.
- vcm is an ideal 0.9 V source in place of the bias cell, and each pump takes an ideal 25 uA into ibias.
- The loop was run at tt_27c_1v80 only. The per-corner settling run takes f0, kvp, kvi and vi0 from the corner's fit.

## Settling run at each corner

The settle bench closes the loop with the transistor front end, pumps, filter and bias, and puts fitted behavioural stand-ins in place of the oscillator and divider only. Both stand-ins are fitted at the corner by the bench's own short transistor runs. cp_prop runs at the controller's trim of each mode (TRIM_HIGH = 2'b01, TRIM_LOW = 2'b10) in every run. The same two phase steps, 20 ps and 300 ps, are then applied to the SystemVerilog model, and the responses are compared step by step. `benches/settle.py` runs all of it as one command bench (`signoff sim signoff/spectrumpair.toml settle --corner CORNER`).

### Fit

Every fit run is spice/vco.spice with its real loads: cml_out into 150 fF a side, the divider programmed to N = 32 or 16 with 15 fF and a tspc_div2 on fb, and the bias cell for every current. The core is on from its operating point and kicked at 1 ns. vi and vp are held by sources, because tied to vcm the varactors' rectified current moves vcm and the carrier by several MHz (doc/failures/settle-fit-inputs-at-vcm.md). The time step is 4 ps in the high mode and 8 ps in the low mode. Every run lasts 16 ns in the high mode and 20 ns in the low mode, except the Kvp run, which lasts 20 or 26 ns so that the divider delay has two fb edges after its first quarter. Its frequency is read over the first 16 or 20 ns like every other run. Read from the 20 and 26 ns runs of commit 3e4bcdd at tt_27c_1v80, the shorter record moves every frequency by 0.08 to 0.22 MHz in the same direction, Kvp by 0.2% and vi0 by less than 0.5 mV.

- Frequency: the rising zero crossings of tank A from 5 ns to the end of the run, in groups of four cycles. The varactor bias is still settling at the end of a run, so an exponential is fitted to the group frequencies and its limit taken. At tt_27c_1v80 (high mode, code 2, vi = vp = vcm) a 120 ns run settles at 4.8121 GHz, and the limit from its first 16 ns is 4.8100 GHz.
- Band code: the code nearest the channel with vi and vp at vcm, as the band search finds it. The search starts at code 4 and guesses each next code from the bank step. The first run holds 0.9 V, because vcm is read from its operating point.
- Tuning: points on that code until two of them bracket the channel within 80 mV. vi0 and Kvi come from that pair by linear interpolation, as the model reads its table.
- Kvp: vp 0.1 V above vcm at the bracketing point nearest vi0.
- Divider delay: each fb edge is traced back to the tank edge that started it, through the first cell's output, its T latch and the div_buffer output. Every stage is shorter than one period of its input, so each step back is unambiguous.
- Varactor capacitance on vp and vi: ac at the operating point, 100 MHz.

### Run

benches/settle_loop.sp holds ref_buffer (50 ohm source, 200 ps edges, 200 fF of pad), pfd, phase_window clocked by a tspc_div2, cp_prop at the mode's trim, cp_int, loop_filter and bias, with the wire estimates of spice/synth.spice. div_behav drives fb through 2 kohm into the PFD, the wire and a tspc_div2, which gives an edge of about 120 ps (10 to 90%) against about 105 ps from the transistor divider in the fit runs. osc_behav reads vp against the level at which it was fitted rather than against vcm, as the transistor varactors do.

1. A short pass with the pumps off places DIV on REF.
2. The loop starts at the lock state of the transfer run (doc/model.md, section "Transfer run"). The pumps are enabled at 2 ns, once the first REF and DIV edges have reset the PFD, and the loop then runs for 32 reference cycles while cp_prop's enable transient dies out (doc/failures/settle-step-at-pump-enable.md).
3. DIV is moved 20 ps later, ramped over 100 ps while it is low, a quarter period before a REF edge.
4. After 24 more reference cycles DIV is moved 300 ps later in the same way.
5. The run continues for 48 reference cycles after the large step.

The loop must be within 2 ps of the transfer run's static error when the small step comes, or the bench stops with an error. The distance is the mean of the last two compared edges before the step, one even and one odd, less the static error, and it is printed as `MODE_small_before_step_ps`. A trial with a lead of 100 cycles at tt_27c_1v80 showed the loop inside 2 ps after about 20 cycles in both modes and inside 1 ps after about 23. In the runs at the three corners it came inside 2 ps after 11 to 27 cycles, so 32 cycles leave little room at ss_125c_1v71. The large step is taken the same way, and its distance is printed as `MODE_before_step_ps` but not judged.

For the small step the bench prints the time from the first REF edge after the step to the first crossing of the level before it (`MODE_small_crossing_ns`, interpolated between edges) and the largest excursion beyond that level after the crossing (`MODE_small_overshoot_ps`), from the run and from step_tb (`MODE_small_model_crossing_ns`, `MODE_small_model_overshoot_ps`).

The time step is held to 20 ps. Rerun with 10 ps at tt_27c_1v80 in the high mode, no edge error moved by more than 1.6 ps and settled_ps read 16.96 ps against 16.82 ps. `settled_ps` is the largest |DIV - REF| at vdd/2 over the last ten cycles, from the edge and pairing functions of benches/lock_settle.py. The bench also prints the first error after the large step, the reset overlap, where vi ended against vi0, and whether the error was still falling over the last ten cycles.

### Model comparison

The bench writes one parameter file per mode through model/params.py, with only the measured code of each mode tuned, and runs benches/step_tb.sv on it twice, with the same code, N and trim (`+trim`) and each of the two steps. step_tb starts every step from its own lock state.

| Parameter | Taken from |
|---|---|
| tune | the fitted vi points on the code in use, both modes |
| kvp_hz_per_v, div_delay_s | the fit |
| startup_s | the fit's Kvp run, kick to 90% of the final swing (step_tb uses it only to place its first edge) |
| ip, ii | the pumps on the bias cell with their outputs held, vp 0.6 to 1.2 V and vi 0.5 to 1.3 V, cp_prop at every trim |
| r_ohm | Re Z(vp) at 100 kHz with the filter on the bias cell's vcm, so vcm's own source resistance is included |
| c2_f, cint_f | C2 at 1 GHz and C_I at 1 MHz from the same ac, plus the varactor capacitance of the fit |
| pfd_reset_s | the shorter of UP and DN over the last five cycles of the run |
| window_late_s, window_early_s | 100 ps each, the design value (step_tb does not use them) |

The present file format holds one cp_prop table, at trim 2'b10, and the pump model scales that table and the qp excess by a fixed ratio for the trim in use (0.639 at 2'b01). The bench keeps its cp_prop tables, qp and the charge slopes keyed by trim, and writes the table of the trim in use divided by that ratio, so the model delivers the measured current.

The error is 100 sqrt(sum (e_model - e_run)^2) / sqrt(sum e_run^2), with e = DIV - REF at every reference edge from the step, the edges paired by index from the step. For the 300 ps step the edges run to the end of the record (`MODE_model_error_pct`), and for the 20 ps step up to the large step (`MODE_small_step_error_pct`). Two more figures are for reading only:

- `MODE_model_error_without_offsets_pct` takes each response of the large step less its own mean over its last ten edges, which separates the static offset from the dynamics.
- `MODE_small_step_error_without_alternation_pct` takes the small-step run less its alternate-edge part a (-1)^k, with a (`MODE_ref_alternation_ps`) read over its last ten edges. The tspc_div2 that makes clk_ctl loads REF, so alternate REF edges at the PFD move by a few ps, and step_tb's ideal reference has no such part.

### Results

The first version of the bench placed the step before the loop had reached its static offset and compared it with a model that had no charge-transfer term, which left the model 20 to 38% away from the run. The bench now measures the PFD and pumps' charge against phase error at the corner and starts the loop from the measured lock state. The figures of the present bench, one run per corner at commit aeb9222, are in doc/model.md, section "Results".

| Corner | R with vcm (kohm) | vcm source (kohm) | C2 (pF) | C_I (pF) | Reset overlap, high / low (ps) |
|---|---|---|---|---|---|
| tt_27c_1v80 | 13.18 | 3.18 | 1.103 | 20.03 | 74.3 / 77.0 |
| ss_125c_1v71 | 15.68 | 3.71 | 1.240 | 22.48 | 83.1 / 89.5 |
| ff_m40c_1v89 | 11.09 | 2.73 | 0.974 | 17.71 | 66.8 / 66.6 |

### Findings

- vcm is not a stiff node for the proportional path. The bias cell's vcm has a source resistance of 2.7 to 3.7 kohm up to a few MHz, where its 2.5 pF of MIM starts to take over, and that resistance adds to R. The proportional gain is therefore 32% (tt) above what R = 10 kohm gives, and loop numbers computed from the filter's R alone are too low in bandwidth. The model file takes the effective R for that reason.
- The transistor PFD and pumps hold a static offset of -5.6 to +8.8 ps, and their net charge rises 2.9 to 3.6 times faster than the DC pump current within about 20 ps of that offset. The model takes both from the bench's transfer run. Note that model/loop.py and the model bench's bandwidth still use the DC pump currents, so the small-signal gain near lock is higher than they assume.
- On a 20 ps step the transistor loop overshoots further than the model (doc/model.md, section "Results"), and its alternate REF edges sit 1.8 to 1.9 ps either side of their mean, which step_tb's ideal reference does not have.
- cp_prop's enable transient moves the loop up to 21 ps from its static error (the mean of an even and an odd edge), and the loop is back within 2 ps 11 to 27 cycles after the enable (doc/failures/settle-step-at-pump-enable.md). After 32 cycles it is within 0.4 to 0.9 ps at every corner.

### What was not run

- The crossings of the specification's ranges and mismatch samples were not run on this bench.
- Only N = 32 and N = 16 were run, not N = 31.
- The fit holds vi and vp with sources and measures one code a mode. Tuning curves over every code are the model bench's.
