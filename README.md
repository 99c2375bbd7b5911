# spectrumpair

spectrumpair is a dual-band LO synthesizer IP for SKY130 at 1.8 V. One integer-N charge-pump PLL with a proportional and an integral path locks a single LC oscillator whose tank has two resonant modes. From a 150 MHz reference it makes 2.40 GHz (N = 16) in the low mode and 4.65 or 4.80 GHz (N = 31, 32) in the high mode, as a differential CML clock into the mixer load.

Status: the whole loop is built on transistors and locks at every corner. Every leaf schematic is drawn as a circuit diagram, and the two fastest divider cells (cml_div23, tspc_div23) are drawn in Magic. tspc_div23 passes DRC, LVS and its count row on its own, and its configuration runs in CI. cml_div23's layout matches the resized schematic of commit 1513816, not cells/cml_div23.sch, and its LVS against the present schematic fails; its configuration waits outside signoff/ for the reasons in its pending row (layout_cml_div23), so the loop benches still simulate both cells from their schematics. The lock and cycles benches choose the band code by the controller's own search on their readings and run cp_prop at the controller's trim of each mode, then start the loop with a phase error and a vi offset. The oscillator can be enabled from rest and settles within about 105 ns, its tails stay saturated at the slow corner and the cold crossing, and ten transistor cycles started in lock show the right count and a correction of the right sign in both modes at every corner. The controller RTL runs in signoff/ through its self-checking logic bench and the Icarus reset test. The model bench measures every leaf cell at each corner, fits the real-number model there and judges the band, overlap, bandwidth, margin, cold start and (at tt) jitter rows on it. The model bench also measures, at each trim that the controller sets, how much charge the PFD and pumps deliver per picosecond near lock. That slope is 3.2 to 3.6 times the DC pump current, because both PFD pulses are runts near lock (doc/failures/frontend-small-signal-gain.md), so the loop that the chip runs in lock is near 11 MHz with about 40 degrees, and the bandwidth and margin rows, now judged on the slopes, miss. A reset delay in the PFD brings the slope to 1.1 to 1.2, but it is not in the schematic, because the pump mismatch that the excess gain had hidden then takes the static phase error past 40 ps. Three attempts to bring that mismatch down are recorded in the failure note; most of it comes from cp_int's sources, sinks and switches. The pump bench judges the static phase error over 16 mismatch samples at each corner. The settle bench runs in signoff/ at the controller's trims, with a 20 ps and a 300 ps phase step in each mode. Its model agreement on the 20 ps step misses 20% at every corner. The spur bench runs in signoff/ at ss_125c_1v71 on the fitted model of that corner (model/params_ss.txt). A mode write with the core running leaves the new mode weak at tt and ss and does not start it at ff (doc/vco.md), so the controller keeps the core off across every mode write. The loop rows on the slopes, charge_slope_ratio, the small-step agreement rows, the divider and lock window at the crossings, the band code's reach over temperature and supply (make drift), the flow and the datasheet stand in `signoff/pending` with their reasons.

```
ref_in -> ref_buffer -> pfd -+-> cp_prop -> vp (R || C2) ---+
 (50 ohm source)             +-> cp_int  -> vi (C_I) -------+-> vco_core + coils -+-> cml_out -> lo_p/lo_n
                             +-> phase_window -> ctrl       |                     +-> div_buffer -> cml_div23
fb <- tspc_div23 x4 <- cml_div23 <---------------------------------------------------+
ref -> tspc_div2 -> clk_ctl        fb -> tspc_div2 -> clk_cnt        bias -> every block's current and vcm
clk_ctl, clk_cnt, out_of_window -> spectrumpair_ctrl (rtl/) -> band, mode, p, ext, trim, en, en_vco, en_pump, preset
```

## Blocks

| Cell | Ports | Note |
|---|---|---|
| vco_core | a_p a_n b_p b_n sec_p sec_n vp vi band0 band1 band2 mode en ibias vdd vss | dual-resonant core, mode-steered coupling pair, 3-bit bank, split varactors, RC-filtered tail and reference bias ([doc/vco.md](doc/vco.md), [doc/noise.md](doc/noise.md)) |
| div_buffer | in_p in_n out_p out_n ibias vdd vss | CML buffer with built-in input offset |
| cml_div23 | in_p in_n mod_in mod_out p out ibias vdd vss | first 2/3 cell, CML; drawn at resized swallow and converter devices, 112.15 x 41.94 um, configuration held out ([doc/layout.md](doc/layout.md)) |
| tspc_div23 | clk mod_in mod_out p out ext vdd vss | 2/3 cell with range extension, four in the chain; drawn, 14.20 x 9.36 um ([doc/layout.md](doc/layout.md)) |
| tspc_div2 | clk out rst_n vdd vss | clk_ctl and clk_cnt |
| cml_out | in_p in_n lo_p lo_n ibias vdd vss | output buffer into 150 fF per side |
| ref_buffer | in out vdd vss | self-biased receiver |
| pfd | ref div up dn upb dnb vdd vss | TSPC tri-state PFD, about 90 ps reset overlap at tt, dummy gates balance dn and dnb against up and upb |
| phase_window | up dn clk out_of_window vdd vss | UP-only and DN-only pulses against a window of about 110 ps on either side |
| cp_prop | up dn upb dnb vp ibias trim0 trim1 en vdd vss | proportional pump, reference 5/9 vdd over four copies of the filter resistor, 119 to 275 uA by trim (155 uA in the high mode, 243 uA in the low mode) |
| cp_int | up dn upb dnb vi ibias en vdd vss | wide-swing integral pump, 60 uA |
| loop_filter | vp vi vcm preset vdd vss | 10 kohm and 1.1 pF on vp, 20 pF on vi, preset switch |
| bias | en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd vss | beta multiplier, 25 uA outputs, vcm 0.9 V |

Leaf cells are xschem schematics in `cells/`, drawn as circuit diagrams. cml_div23 and tspc_div23 are also drawn in Magic (layout/, `make layout`) and checked on their own by layout/cml_div23.toml and signoff/tspc_div23.toml (DRC, LVS, capacitance extraction and a count bench on the extracted cell at the three corners). The loop benches simulate every cell from its schematic. `spice/vco.spice`, `spice/divider.spice` and `spice/synth.spice` are the hand-written levels above them, with the coil models of `spice/coils.spice` and estimated wire loads. Block notes: [doc/vco.md](doc/vco.md), [doc/divider.md](doc/divider.md), [doc/frontend.md](doc/frontend.md), [doc/pumps.md](doc/pumps.md), [doc/loop.md](doc/loop.md), [doc/lock.md](doc/lock.md), [doc/noise.md](doc/noise.md), [doc/controller.md](doc/controller.md), [doc/model.md](doc/model.md) with the fitted parameters in [doc/model_fit.md](doc/model_fit.md), and [doc/crossings.md](doc/crossings.md). The design review table is [doc/design_review.rst](doc/design_review.rst), and design failures are kept in `doc/failures/`.

## Controller

The controller (`rtl/`, SystemVerilog, synthesised to sky130_fd_sc_hd by `make rtl`) brings the loop up from a write of enable, searches the bank code by counting, checks the mode, closes the loop and reports lock. Its register port is synchronous to clk_ctl, the reference divided by 2, which the IP exports, so it needs a running reference. Ports, clock-domain crossings and fail reasons are in [doc/controller.md](doc/controller.md).

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 mode (1 high), 2 restart (self-clearing) |
| 1 | NDIV | 5:0 N, 16 to 63, reset 32; a write outside the range is refused with fail reason 6, and an N outside the selected mode's range (16 to 17 low, 28 to 35 high) ends in CAL_FAIL with reason 7 |
| 2 | STATUS (read) | 0 lock, 1 lol (write 1 to clear), 2 cal_done, 3 cal_fail, 6:4 state |
| 3 | BAND (read) | 2:0 band, 5:3 fail reason |

| Code | State | Time | Action |
|---|---|---|---|
| 0 | OFF | | everything off, registers held |
| 1 | BIAS | 1.00 us | bias on |
| 2 | PRESET | 0.51 us | vi to vcm, pumps off |
| 3 | START | 0.31 us | oscillator on in the selected mode, code 4 |
| 4 | SEARCH | 7.79 us | three binary steps and the neighbour, each 15 cycles to settle and a 128-cycle count |
| 5 | CHECK | 1.95 us | one more count: no oscillation, wrong mode or out of range (code 7 or 0 more than 2 counts off in the high mode, 1 in the low mode) end in CAL_FAIL |
| 6 | TRACK | 2.85 us to lock | preset released and pumps on; lock after 64 in-window cycles, an out-of-window cycle clears it at once and sets lol |
| 7 | CAL_FAIL | | reason in BAND |

Cold start is 1080 clk_ctl cycles (14.4 us) from the enable write to lock. The logic bench measured 14.43 us from its mark, one clk_ctl cycle before the write, in every cold start on the tt values of the present oscillator (check run of commit 73934fd). A write to mode or N restarts from PRESET, and enable low returns to OFF. A watchdog on clk_cnt clears lock and sets lol when the reference stops.

## Model

`spectrumpair_model` (`model/`) wraps the controller RTL in real-number SystemVerilog models of the oscillator, divider, PFD, pumps, filter and phase window, with the IP's own ports, so it can run beside the integrating team's logic in Icarus. examples/spectrumpair_host.sv stands for that logic. It resets the model, writes N = 32 and the high mode, waits for lock and checks that the LO gives exactly 32 edges in every reference cycle. From a clean clone:

```
mkdir -p build
iverilog -g2012 -o build/host.vvp -s spectrumpair_host rtl/*.sv model/*.sv examples/spectrumpair_host.sv
vvp -n build/host.vvp +params=model/params_tt.txt
```

It prints the time from the enable write to lock, the state, the band and the LO edge count. Replace examples/spectrumpair_host.sv with your own top to run your logic. The ports are those of the IP (ref_in, rst_n, addr, wdata, write, rdata, clk_ctl, lo, lock, lol), with lo as the oscillator's output edges. Every block model reads the parameter file named by `+params` at time zero.

`model/params_tt.txt` holds the tt_27c_1v80 values that the model bench measured, and names the deck of that run behind each value. The model bench fits a file at each corner in its own run folder, and `make model-fit` runs it at the three corners and replaces this file with the tt one. The fitted values at each corner are in [doc/model_fit.md](doc/model_fit.md). Assertions check that only the selected mode builds up, that the output is N times the reference in lock, and that lock is high only while the phase error stays inside the window. Equations, integration, assertions and the agreement with the transistors are in [doc/model.md](doc/model.md).

## Results

Every figure is from the schematics with junction areas and estimated wire loads, from the check run of commit e4147e0 (`.ci/run` on a clean clone with an empty HOME, 42 minutes 0 seconds on 8 cores). The redrawn schematics give the same netlists by netgen, but the device order in them changed, so the pump bench's mismatch samples are new draws (static_phase_error 35.05 ps at ff against 33.51 in the check run of commit 8163121) and a few transient figures moved by rounding (lock at tt 12.74 against 12.53 ps). The model rows show the worst corner and the range over the three.

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Bench |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner (largest DIV - REF over the last ten cycles, 4.80 GHz, from 300 ps and a 60 mV vi offset, on the controller's code and trim) | at most 100 ps | 12.74 ps (code 1) | 16.82 ps (code 0) | 9.86 ps (code 4) | lock |
| lock_vi_return (smaller of the returns to the tail's and the calibrated lock value) | at least 50% | 82.5% | 90.9% | 80.9% | lock |
| high_cycle_count, low_cycle_count | 0 | 0, 0 | 0, 0 | 0, 0 | cycles |
| high_correction, low_correction (loop's own, twin run's drift removed; codes 1 and 3, 0 and 0, 4 and 6) | at least 10% | 69.8%, 44.2% | 56.8%, 28.5% | 83.6%, 50.9% | cycles |
| power (whole analog deck, 4.80 GHz; row at tt) | at most 36 mW | 20.5 mW | | | cycles |
| output_swing (4.80 GHz into 150 fF per side) | at least 0.8 Vppd | | | 1.16 (least) | cycles |
| high_mode_purity, low_mode_purity | at most -30 dBc | | -74.1, -80.6 dBc (worst) | | startup |
| core_tail_headroom | at least 20 mV | | 42.9 mV (least) | | startup |
| high_enable_settle, low_enable_settle | at most 250 ns | 104.7, 94.4 ns (worst) | | | enable |
| high/low_band_bottom, high/low_band_top | at most 4.62, 2.37; at least 4.83, 2.43 GHz | 4.294, 2.218; 5.085, 2.545 | 4.167, 2.132; 4.953, 2.454 | 4.461, 2.326; 5.259, 2.673 | model |
| high_code_overlap, low_code_overlap | at least 0 MHz | 136.8, 55.1 | 111.4, 43.2 | 162.6, 73.2 | model |
| high_bandwidth, low_bandwidth (worst serving code, on the measured charge slopes; pending) | 2 to 6 MHz | 10.71, 10.55 | 8.68, 8.96 | 10.99, 12.08 | model |
| high_phase_margin, low_phase_margin (least, on the slopes; pending) | at least 50 deg | 40.6, 41.9 | 39.2, 39.4 | 49.3, 47.7 | model |
| charge_slope_ratio (near-lock charge slope over DC current, worst pump and trim; pending) | at most 1.3 | 3.35 | 3.17 | 3.19 | model |
| window_balance (late against early trip of the lock window) | at most 20% | 4.2% (113.0 / 108.3 ps) | 13.2% (126.0 / 110.3 ps) | 0.6% (80.9 / 80.4 ps) | model |
| high/low_cold_start, high31_cold_start | at most 20 us | 14.43 us each | 14.43 us each | 14.43 us each | model |
| high_jitter, low_jitter (estimate, shaped by the loop on the slopes) | at most 1.5 ps | 0.691, 0.629 ps | | | model |
| divider_range (periods off N = 32 at 1.05 times the search top) | 0 | 0 | 0 | 0 | model |
| static_phase_error (16 mismatch samples) | at most 40 ps | 31.41 ps | 23.65 ps | 35.05 ps (worst of 48) | pump |
| high_ref_spur, low_ref_spur (code 0 in both modes, trims 2'b01 and 2'b10) | at most -40 dBc | | -68.0, -99.7 dBc | | spur |
| high_settling, low_settling (300 ps step) | at most 100 ps | 15.42, 8.76 | 12.37, 5.27 | 17.47, 15.66 | settle |
| high/low_model_agreement (300 ps step) | at most 20% | 6.42, 6.83 | 7.18, 7.82 | 5.10, 5.92 | settle |
| high/low_small_step_agreement (20 ps step; pending) | at most 20% | 25.83, 29.47 | 27.37, 24.23 | 21.08, 23.26 | settle |
| pumps_off_vp, pumps_off_vi | at most 10 mV, 2 mV | | | 4.82, 0.52 mV (worst) | cp_pulse |
| int_pump_balance | -10 to 10 ps | -0.61 | 1.04 | -1.17 | cp_pulse |
| logic_bench, logic_cases, logic_reset | 0 failed, at least 6 cases, 0 unknown | 0 of 23 failed, 0 unknown | | | logic |

The swapped-varactor fault fails tank_mode_ratio in the same run: in the low-mode state no mode is left within 25% of 2.4 GHz (the modes move to 3.14 and 5.36 GHz at tt), so the ratio and the wanted gain read 0 at every corner. The controller fault (tests/faults/watchdog_lock_clear.patch, lock cleared by the watchdog only through the clk_ctl domain) fails logic_bench with 2 missed expectations in the reference_stop case. The model fault (tests/faults/cp_int_sink_one_unit.patch, cp_int's sink mirror with one unit instead of twelve) fails int_pump_balance on the cp_pulse bench: cp_int nets 369.4, 319.4 and 412.5 ps of charge a cycle under equal pulses at tt, ss and ff (fault runs of the check run of commit 8163121; the same three figures in the check run of e4147e0). On the model bench the same fault leaves the loop with no lock point, so the cold starts end in CAL_FAIL and the jitter row reads the free-running oscillator's figure (doc/model.md); the fault check does not rerun that bench.

The settle bench's development runs are in doc/model.md, section "Results". doc/lock_transient.png is the lock bench's tt run in the check run of commit 491f0c2 (scripts/plot_lock.py): the error peaks near 370 ps, enters 100 ps about 0.2 us after CLOSE and ends at 12.5 ps, while vi climbs from 0.716 V towards its lock value. The bench CPU times are in [doc/benches.md](doc/benches.md).

The open rows, with their reasons, are in `signoff/pending`. The jitter figures of doc/noise.md are estimates from simulated sensitivities and device noise, because ngspice's devices are silent in transient.

## Use

`signoff` is a tool the project needs: it supplies the kit's models and corners to the benches and judges every row. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | Does |
|---|---|
| `make` | netlists, then the typical-corner lock run and its plot (doc/lock_transient.png) |
| `make test` | the test command: netlists, the measurement scripts' unit tests, the controller's lint and synthesis check, `signoff run` on each configuration in signoff/, and the pending list |
| `make layout` | GDS of the drawn cells from their Magic scripts in layout/ (build/gds, never committed) |
| `signoff run layout/cml_div23.toml` | DRC, LVS, extraction and the count bench of one drawn cell ([doc/layout.md](doc/layout.md)) |
| `scripts/schematic_compare.sh CELL REV` | netgen comparison of a cell's netlist at REV with the working tree, after a schematic is redrawn |
| `make rtl` | Verilator lint (-Wall) and Yosys synthesis of the controller to sky130_fd_sc_hd, with no latch |
| `make model-fit` | the model bench at the three corners: model/params_tt.txt, model/params_ss.txt and model/params_ff_m40c_1v89.txt, doc/tuning_tt.png, doc/phase_noise.png and doc/model_fit.md (about 22 CPU-minutes, outside CI) |
| `make model-crossings` | the model bench at the four crossings and model/params_ff_125c_1v71.txt, outside CI |
| `make drift` | the model locked on the fit at one end of the temperature and supply range, then carried to the other end with its band code, in one step and as a ramp, outside CI ([doc/crossings.md](doc/crossings.md)) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI ([doc/crossings.md](doc/crossings.md)) |
| `signoff sim signoff/spectrumpair.toml enable --corner ss_125c_1v71` | one bench at one corner |
| `signoff sim benches/blocks.toml mode_change --corner ff_m40c_1v89` | a bench outside signoff/: the mode write with the core running (mode_change), or the check of the tuning ramp (tune_check) |
| `signoff sim benches/blocks.toml div_ratio --corner tt_27c_1v80` | one block bench (their results are in the block notes) |

Tools: ngspice, xschem, Magic, netgen, a Python with the klayout module (`PYTHON_EXE`), Icarus Verilog (iverilog, vvp), Verilator, Yosys with read_slang built in, the sky130A kit under PDK_ROOT, signoff, python3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages with pip, and Debian's Icarus, Verilator and Yosys where the machine lacks them). The PNG plots in doc/ are generated by the scripts in scripts/ from the run they name.
