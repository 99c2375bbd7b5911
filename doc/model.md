# Model

The model is the controller RTL (`rtl/`) wrapped in real-number SystemVerilog models of the analog blocks, run with Icarus. `spectrumpair_model` has the IP's own ports, so an integrating team can place it beside their logic, drive the reference and the register port, and see the LO, lock and loss of lock as the chip would give them. Every block model takes its numbers from one fitted parameter file, read at time zero. Three invariants of the specification are checked by assertions inside the model.

## Blocks

| Module | File | Content |
|---|---|---|
| spectrumpair_model | model/spectrumpair_model.sv | top: spectrumpair_ctrl, the block models below, the assertions |
| oscillator_model | model/oscillator_model.sv | frequency from the tuning table and Kvp, start-up delay, which mode has built up |
| divider_model | model/divider_model.sv | fb every N rising LO edges, N from p and ext, div_delay_s late |
| pfd_model | model/pfd_model.sv | tri-state PFD, reset overlap pfd_reset_s, error of each comparison |
| charge_pump_model | model/charge_pump_model.sv | cp_prop (INTEGRAL = 0) with trim, or cp_int (INTEGRAL = 1), with the measured excess charge |
| loop_filter_model | model/loop_filter_model.sv | R to vcm with C2 on vp, C_I on vi, preset switch on vi, charge packets |
| phase_window_model | model/phase_window_model.sv | UP-only pulse against window_late_s, DN-only pulse against window_early_s, out_of_window held until clk_ctl samples it |
| div2_model | model/div2_model.sv | divide-by-2 for clk_ctl and clk_cnt, held low by rst_n |
| model_params | model/model_params.sv | parameter file reader and table lookups, one instance in each block |

### Ports of spectrumpair_model

| Port | Direction | Meaning |
|---|---|---|
| ref_in | in | 150 MHz reference |
| rst_n | in | power-on reset, active low |
| addr[3:0], wdata[7:0], write | in | register port, sampled on the rising edge of clk_ctl |
| rdata[7:0] | out | registered read data, valid one clk_ctl cycle after addr |
| clk_ctl | out | reference divided by 2 |
| lo | out | LO (one wire for the differential pair), low when the tank is silent |
| lock, lol | out | lock and loss of lock |

The registers, state codes and fail reasons are those of the controller (doc/controller.md).

## Equations

Oscillator. Once the tank swings, its frequency is

    f = interp(tune[m][band], vi) + kvp[m] (vp - vcm)

where m is the mode that has built up. The tuning table is interpolated linearly and extended past its ends by its end segments. The selected mode builds up startup_s[m] after en and en_vco are both high, with lo low and the phase at zero. After a mode write with the tank running, the newly selected mode takes over startup_s later, and the logic bench's mode_switch_running case checks it. The transistor core does not hand over that cleanly once its enable hold has ended: the new mode comes up at reduced swing, and at ff_m40c_1v89 the tank can stop (note "Dual-resonant oscillator", section "Mode write while oscillating"). The controller turns the core off for every mode write, so the model leaves this out. With en or en_vco low the tank stops at once and lo stays low. The wrong mode builds up only when a testbench forces `oscillator.built_mode`, which stands for a tank driven from outside its selection.

Charge pumps. The current into the node is `UP I_up(v) - DN I_dn(v)`, with I_up and I_dn interpolated over the output voltage v from the ip lines of the trim in use (cp_prop) or the ii lines (cp_int), and held at their end values outside them. A trim that the file does not hold stops the simulation. Both give no current when en or en_pump is low.

At the end of every comparison each pump also delivers one packet q(e), where e is DIV minus REF of that comparison. With a qp table for the trim in use (or a qi table) q is read from it, linear and held at its end values outside it. The table holds what the transistor PFD and pumps deliver per comparison beyond the ideal PFD and the current tables: the delay difference of the REF and DIV paths, the extra gain near zero error, and switching charge. Without a table

    q(e) = (slope - I_dc) clamp(e, -20 ps, +20 ps)

where slope is the file's slope_p at the trim in use (or slope_i) and I_dc the mean of up and down at vcm, where the transfer run held the pumps. The net charge near lock then grows with the measured slope, and beyond 20 ps it returns to the DC current, as the transfer runs show. A pump with neither a table nor a slope stops the simulation at its first comparison.

Filter. With the net currents I_p and I_i,

    C2 dvp/dt = I_p - (vp - vcm) / R        C_I dvi/dt = I_i

and preset holds vi at vcm. Both nodes stop at the rails (0 and 1.8 V). A charge packet q moves vp by q / C2 or vi by q / C_I at once.

PFD. REF sets UP and DIV sets DN. When both are high they are cleared pfd_reset_s later, and an edge that arrives during that reset is lost. Without charge tables the net pump charge for a phase error e is therefore I e, whatever the overlap, as long as the up and down currents match.

Phase window. An UP-only pulse (DIV after REF) longer than window_late_s, or a DN-only pulse (DIV before REF) longer than window_early_s, raises out_of_window. Both edges are the transistor window's trip offsets at the PFD inputs, so the model keeps lock over the same range of phase error as the chip on either side. The flag is cleared after the next rising edge of clk_ctl, at which the controller samples it. A flag raised exactly at that edge is kept for the following one, and a pulse that is still high at the edge (UP stays high when the tank dies) raises it again.

Divider. fb rises div_delay_s after every Nth rising LO edge and falls after N/2 edges. N is loaded at the end of each period (and on the first edge) from ext and p: N = 16 + p[3:0] with ext high, N = 32 + p with ext low.

## Integration

The analog state is integrated in closed form between events. Pump currents change only at PFD edges, so within one segment vp relaxes exponentially toward vcm + I_p R and vi ramps linearly. The filter publishes each segment (start values, vp's end value and time constant, vi's slope and the start time), and the oscillator integrates its phase over it exactly:

    phase(d) = (f0 + kvp (vp_end - vcm)) d + kvi vi_slope d^2 / 2 + kvp (vp_0 - vp_end) tau (1 - exp(-d / tau))

The next LO edge is found from this by Newton steps (two or three in practice), and a new segment re-anchors the phase without losing any of it. Four approximations remain:

- The pump currents are evaluated at the start of a segment, and the filter starts a new segment every 100 ps while a pump conducts. vp moves at most Ip/C2 x 100 ps = 22 mV in that time.
- The local slope of the tuning table is held over a segment. vi moves at most 0.3 mV in 100 ps.
- Delays round to 1 fs. The oscillator keeps the signed remainder of every edge in its phase, so the rounding does not gather.
- The excess charge arrives at the end of the reset, while the transistor pumps spread it over the pulse. Delivering a packet q late by dt moves the next DIV edge by Kvp (q / C2) dt / f, about 0.1 fs for the largest excess at tt_27c_1v80 (12 fC at 332 ps, dt 300 ps).

We chose this over a fixed step because one reference cycle then costs 2N LO edges, four PFD edges and two or three filter segments (435 segments in 210 cycles of a 300 ps step). A fixed step fine enough for the 1 ps error figures would need thousands of steps a cycle. A cold start of 14.5 us takes about 5 s of CPU in the high mode and 2 s in the low mode, and a 1.5 us step in 0.4 s. The known-answer check below shows the scheme exact to within 4 fs on a 1 ps correction.

## Assertions

The assertions are immediate assertions in procedural blocks. Each counts into `assertion_failures` and its own counter, once per episode, and prints a line starting with `ASSERTION`.

| Counter | Invariant | Rule |
|---|---|---|
| mode_failures | only the selected mode builds up | at every rising LO edge, the mode that has built up equals the selected one, except within 1.5 startup_s of a mode write |
| ratio_failures | in lock the output is N times the reference | from the first reference edge in lock, the LO edges counted differ from N times the reference edges by at most one, or lock falls within three clk_ctl periods of the miscount. A phase error outside the window stops the count until lock rises again |
| window_failures | lock only while the phase error stays inside the window | after an out-of-window pulse, lock falls within three clk_ctl periods, or within eight when the reference has stopped and only the clk_cnt watchdog can see it |

Each assertion is seen to fire. The wrong_mode case of the logic bench forces the tank into the unselected mode. tests/test_logic_bench.py replaces the controller with a stand-in that raises lock after reset and never clears it, with the pumps off so that the oscillator runs free at 4.79 GHz against 4.80 GHz. With 100 ps on both sides the window assertion fires. With 1 us on both sides, which never opens, the ratio assertion fires instead. tests/test_phase_window_model.py drives the window model alone with UP-only and DN-only pulses 5 ps either side of each edge, with the late edge wider than the early one and the other way round, and with a missing, garbled or negative edge, which must stop the simulation.

## Running the model

```
iverilog -g2012 -o build/host.vvp -s spectrumpair_host rtl/*.sv model/*.sv examples/spectrumpair_host.sv
vvp -n build/host.vvp +params=model/params_tt.txt
```

examples/spectrumpair_host.sv stands for the integrating team's logic and is replaced by their own top. tests/test_readme_model.py runs the README's copy of these commands in a copy of rtl/, model/ and examples/, and checks the lock time and the LO edge count that the host prints.

Every model file uses `timescale 1ps/1fs`. The parameter file is plain text with one value a line, written and checked on the Python side by `model/params.py`. Its first line names what generated it.

| Line | Meaning |
|---|---|
| `fref_hz`, `vcm_v`, `r_ohm`, `cint_f` | reference, filter common mode, R, C_I |
| `c2_f` | C2 plus the proportional varactors on vp |
| `pfd_reset_s`, `div_delay_s` | UP and DN overlap at zero error, LO edge to fb edge |
| `window_late_s`, `window_early_s` | lock window edge with DIV after REF and with DIV before REF, both positive |
| `kvp_hz_per_v MODE V`, `startup_s MODE V` | per mode (high or low) |
| `ip TRIM VP I_UP I_DN` | cp_prop at trim TRIM (0 to 3), one or more lines over vp, for every trim that the bench measured |
| `ii VI I_UP I_DN` | cp_int, one or more lines over vi |
| `slope_p TRIM A`, `slope_i A` | incremental charge slope of cp_prop at TRIM and of cp_int, C per s of phase error, within 20 ps of the static error |
| `static_error_s S` | optional: DIV minus REF at which cp_int nets no charge in the transfer runs |
| `tune MODE CODE VI FREQ_HZ` | settled frequency with vp at vcm, at least two vi points for every mode and code |
| `qp TRIM E Q`, `qi E Q` | optional: excess charge per comparison of cp_prop at TRIM or of cp_int, C, against DIV minus REF at the PFD inputs, s |

A missing file, an unknown line or a missing key stops the simulation through `$fatal`. The power-on reset must fall after time zero (start rst_n high and pull it low at 1 ps), because a variable initialised low at time zero gives the asynchronous resets no edge (doc/failures/model-reset-edge.md).

### Parameters at tt

`model/params_tt.txt` is the parameter file that the model bench wrote at tt_27c_1v80 in `make model-fit` (its first line names the commit). `make model-fit` runs the bench at the three corners, replaces the file, plots its tuning curves into doc/tuning_tt.png (scripts/plot_tuning.py) and the noise budget's spectra into doc/phase_noise.png, and writes doc/model_fit.md from the three run folders. Each key's comment line names the deck of the run that measured it. The logic bench and the README's example run on this file. The present tt and ss files are those of the model bench at commit 31e715f, run one corner at a time with `signoff sim signoff/spectrumpair.toml model --corner CORNER --out build/model_CORNER` and copied as `make model-fit` copies them. The two plots and doc/model_fit.md were made from the same three runs as the Makefile makes them. The runs took 12.1 CPU-minutes at tt (4.3 of them the noise budget), 7.8 at ss and 8.5 at ff.

## Model bench

The `model` bench (benches/model.py, in signoff/) measures every leaf cell on transistors at the corner, writes `model_params.txt` into its run folder and judges the model's rows from it. Nothing is carried between benches or runs. Each oscillator run is a deck of its own, started from its own operating point.

| Deck | Run | Gives |
|---|---|---|
| model_ramp_high, model_ramp_low | one transient a mode, vi ramped at every code | tune lines, band and overlap rows, vcm, the band search's top and the tank swing there |
| model_gain_high, model_gain_low | vp stepped 0.1 V either way at each channel's anchor code | kvp_hz_per_v |
| model_start_high, model_start_low | enable from rest at code 4 with vi at vcm | startup_s |
| model_divider | the whole divider at N = 32, driven at 1.05 times the search top | divider_range_errors, div_delay_s |
| model_pumps | DC sweeps of both pumps, cp_prop at each controller trim, small-signal impedance of vp and vi | ip, ii, r_ohm, c2_f, cint_f |
| model_pfd | PFD with both pumps as load, zero offset and a bisection of the window on either side | pfd_reset_s, window_late_s, window_early_s, window_asymmetry_pct, the REF edge at the PFD pin |
| model_transfer_trimN | front end and both pumps at each controller trim, DIV stepped through 17 offsets | slope_p, slope_i, static_error_s, qp, qi, charge_slope_ratio |
| logic_tb (Icarus) | cold start with band search, controller RTL in the block models | high_lock_us, low_lock_us, high31_lock_us |
| model/noise_budget.py | at tt_27c_1v80 only (doc/noise.md) | high_jitter_ps, low_jitter_ps |

### Tuning ramp

In each mode vi ramps from 0.5 to 1.3 V and back in 40 ns steps at vp = vcm, and the bank code steps through its eight values, one a ramp, so the mode needs one oscillator start. The frequency of every cycle (rising zero crossings of tank A) is paired with vi at the cycle's midpoint, and a straight line through the cycles within 0.08 V of each 0.05 V point gives the tune line there. Three properties of the oscillator set this schedule (doc/failures/model-tuning-ramp.md):

- The carrier follows vi about 1 ns late, so a ramp up reads low and a ramp down reads high by about 0.13% at 20 mV/ns. vi is delayed by 1 ns (a first-order lag) before the pairing. Fitted on both directions of one code, the lag was 0.8 to 1.1 ns at the three corners.
- vi_shift's follower sinks only a few uA, so vi must not fall faster than about 20 mV/ns.
- After a code step the bank's switch nodes recharge through their bias resistors for 8 to 10 ns at ss_125c_1v71, so vi is held 12 ns before each ramp.

The `tune_check` block bench (benches/tune_check.py, benches/blocks.toml) runs the same ramp and settled points at code 3 (150 ns from the operating point, the last two 40 ns windows within 30 ppm), both under signoff. `signoff sim benches/blocks.toml tune_check --corner CORNER` at commit 42c64b9:

| Corner | Mode | vi = 0.6 V | vi = 0.9 V | vi = 1.2 V |
|---|---|---|---|---|
| tt_27c_1v80 | high | +0.052 | -0.013 | -0.054 |
| tt_27c_1v80 | low | +0.038 | +0.006 | -0.036 |
| ss_125c_1v71 | high | +0.030 | -0.021 | -0.055 |
| ss_125c_1v71 | low | +0.027 | +0.005 | -0.034 |
| ff_m40c_1v89 | high | +0.044 | +0.026 | -0.011 |
| ff_m40c_1v89 | low | +0.028 | +0.023 | -0.018 |

Each cell is the ramp's reading less the settled frequency, in percent of it. The ramp agrees within 0.06% everywhere. Settled points must run under signoff's own ngspice settings (its `.spiceinit` sets `ngbehavior=hsa`): the same deck run without them reads 0.36 to 0.5% lower.

### Gains, divider and blocks

Kvp comes from one transient a mode at the anchor code of each channel, the serving code whose lock vi lies nearest vcm (the band search picks it). vp steps to vcm minus and plus 0.1 V and each level is held 20 ns. The varactor gates follow a vp step with a time constant of 9 to 15 ns (printed as kvp_tau_ns), so the settled frequency of each level is taken from an exponential fitted to four-cycle readings. At tt in the high mode this gives 223.1 MHz/V, against 225.4 MHz/V read after holding each level 100 ns. In the high mode the N = 31 anchor follows in the same transient, 18 ns after its code step.

The steps start 30 ns (high) or 40 ns (low) after the oscillator starts from its operating point, once two successive windows before them agree within 0.05%. Where the bias cell gives 15 or 41 uA (the crossings of doc/crossings.md) the swing takes 10 to 50 ns to settle after the start, so the carrier still creeps at that time and the check fails. The bench then repeats the run once. The hold of the repeat comes from the creep itself: an exponential fitted to the readings before the steps gives its time constant, and the hold is lengthened until the window step would be a quarter of the tolerance (at least twice the hold, at most 300 ns). The code step's wait before the second channel is lengthened in the same ratio. The repeat must pass the same check, or the bench stops. A level that jumped within the 2 ns skip and then moved less than 0.05% over its record has no exponential left to fit. It is read as the mean of its last quarter and printed with a time constant of 0. The hold that each mode used is printed as kvp_hold_ns.

The divider is driven by a sine with the tank's swing and mid level at the search top (high mode, code 0, vi = vcm, the highest frequency the band search visits), at 1.05 times that frequency, through 50 ohm and the tank's wire. Every fb period must hold exactly 32 input cycles (project row divider_range, design review F4), and the mean delay from an input edge to the fb edge it causes is div_delay_s. At ss_125c_1v71 the converter takes 158 ps against 196 ps between the latch's edges at that drive, so the edge chain allows a stage 0.9 of its input spacing.

### Lock window

model_pfd runs the PFD with both pumps as load, REF from the 50 ohm source through ref_buffer and DIV through 500 ohm, and the phase_window cell clocked by a tspc_div2 on REF as clk_ctl is. DIV is first trimmed to zero offset at the PFD pins. For each side a bisection over 30 to 270 ps holds one offset on every cycle for 22.5 ns and reads out_of_window from 16 ns, after clk_ctl has cleared the latch once. Six trials a side leave 3.75 ps between the last offset inside and the first one outside, and the edge is their midpoint, measured at the pins. The late edge (DIV after REF, UP alone) goes to window_late_s and the early edge to window_early_s. The bench prints both and

    window_asymmetry_pct = 100 |late - early| / ((late + early) / 2)

which the project row window_balance holds to at most 20% at every corner. Until the window cell was recentred it read 37.5% at tt_27c_1v80 and 47.9% at ss_125c_1v71 (133.6 and 91.4 ps, 176.6 and 108.4 ps, model bench at 8f56373), and the file carried only their mean, which the model applied on both sides. The chip then kept lock with DIV up to 176 ps late at ss while the model had dropped it at 142.5 ps. With the recentred cell (note "Reference buffer, PFD, phase window and output buffer", section "phase_window") it reads 4.2, 13.2 and 0.6% at tt, ss and ff (model bench at 31e715f), and each side of the model's window sits at its own trip.

### Charge transfer runs

The loop in lock runs on the charge that the PFD and pumps deliver per picosecond of error near the static error, not on the DC currents, so the bench measures that slope on transistors. benches/charge_transfer.sp holds the front end of the settle bench's transfer run: REF through a 50 ohm source, the 200 fF pad and ref_buffer, pfd, phase_window clocked by a tspc_div2, and both pumps on the bias cell. cp_prop's trim bits and the DIV source are parameters of the deck. vp and vi are held at vcm by sources, which read the charge. The reading is in benches/charge_transfer.py, which the settle bench can share.

One run is made at each trim that the controller uses (TRIM_HIGH and TRIM_LOW, read from the RTL). DIV is a piecewise-linear square wave with 50 ps edges, driven through the divider model's 2 kohm output resistance into the wire, the PFD and a tspc_div2. No oscillator fit is needed. Its rising edges are placed against the REF edge at the PFD pin that the PFD run reads (280 ps after the source edge at tt), with 50 ps allowed for the fb node. After nine reference cycles, in which the ref_buffer coupling capacitor settles, DIV steps through 17 offsets from -30 to +50 ps, 5 ps apart, three cycles each. The first cycle of each offset is dropped and the other two are averaged. A run is 398 ns long and takes 31 to 34 CPU-seconds.

The static error is where cp_int nets no charge. Each slope is the least-squares fit of a pump's net charge per comparison against DIV minus REF over the offsets within 20 ps of it, with at least two offsets on either side. The bench prints each slope over the pump's DC current at vcm, and `charge_slope_ratio`, the worst of cp_prop at each trim and cp_int. cp_int is read in every run. The file takes the mean of its slopes, and the ratio the larger. When cp_int nets charge of one sign at every offset (a pump far off balance, as in the cp_int_sink_one_unit fault), the bench writes the DC currents at vcm as the slopes and says so in the file, so the cold starts still judge the model as before. It then prints no static error and no charge_slope_ratio, and that row fails as not measured.

The same runs give the charge tables of the file. At every offset qp (at the run's trim) is cp_prop's measured charge less what the model's PFD and the ip table at vcm give for that error, UP for max(e, 0) + pfd_reset_s and DN for max(-e, 0) + pfd_reset_s. qi is the same for cp_int against the ii table, and because cp_int is read in every run, qi is their mean offset by offset. benches/charge_transfer.py holds this subtraction, and the settle bench uses it for its own file. With the tables the model's cp_int nets no charge where the transistors' does, so the model locks at the static error of the transfer runs, not at zero. A run without balance writes no tables, as it writes no slopes.

tests/test_model_step.py shows it with step_tb after a 300 ps step and 6 us of settling. Tables built by the bench's own code from transfer tables whose static error is +12 or -8 ps settle within 0.5 ps of it, while the nominal file without tables settles within 1 ps of zero. The fitted tt and ss files settle within 0.5 ps of their own static_error_s in the high mode at the controller's trim.

| File | Mode, code, trim | static_error_s (ps) | step_tb settled (ps) |
|---|---|---|---|
| tt_27c_1v80 | high, 2, 2'b01 | -1.103 | -1.109 |
| tt_27c_1v80 | low, 2, 2'b10 | -1.103 | -1.102 |
| ss_125c_1v71 | high, 0, 2'b01 | 5.355 | 5.368 |
| ss_125c_1v71 | low, 0, 2'b10 | 5.355 | 5.359 |
| ff_m40c_1v89 | high, 4, 2'b01 | -4.821 | -4.817 |
| ff_m40c_1v89 | low, 6, 2'b10 | -4.821 | -4.821 |

The files are those of the model bench at commit 31e715f (the ff file stays in its run folder), each run through step_tb from a 300 ps step for 6 us at the code whose lock vi lies nearest vcm. The settled value is the mean of the last 40 comparisons, which agree within 2 fs. The first files carried no tables, so the model locked near 0 ps where the transistors sit at 7.7 ps at ss.

| Corner | Ip at 2'b01 (uA) | slope (uA) | ratio | Ip at 2'b10 (uA) | slope (uA) | ratio | Ii at vcm (uA) | slope (uA) | ratio | Static error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 155.0 | 519.4 | 3.35 | 242.5 | 786.8 | 3.24 | 58.5 | 194.9 | 3.33 | -1.1 |
| ss_125c_1v71 | 122.0 | 378.6 | 3.10 | 191.4 | 607.2 | 3.17 | 62.2 | 196.9 | 3.17 | 5.4 |
| ff_m40c_1v89 | 196.9 | 585.0 | 2.97 | 308.0 | 972.9 | 3.16 | 56.7 | 180.4 | 3.19 | -4.8 |

The figures are from the model bench (`signoff sim signoff/spectrumpair.toml model --corner CORNER`) at commit 31e715f, with the recentred window cell, whose extra gate load on up and dn moved the static error by 1.4 to 2.3 ps and the slopes by 4 to 8% from the runs of commit 8f56373. charge_slope_ratio reads 3.35, 3.17 and 3.19. With these slopes the loop reads 10.2 to 10.7 MHz with at least 40.6 degrees at tt, 8.5 to 9.0 MHz with 39.2 degrees at ss and 10.4 to 12.1 MHz with 47.7 degrees at ff (note "Fitted model parameters"), outside the 2 to 6 MHz and 50 degree rows until the front end is repaired. The jitter estimate at tt reads 0.691 ps (high) and 0.629 ps (low) on these slopes. The slopes agree with the settle bench's transfer run at tt (0.92 fC/ps for cp_prop at 2'b10 and 177 uA for cp_int in the high mode). The static error is smaller here because vi is held at vcm and DIV has sharper edges than the settling run's divider model.

### Loop rows

For every code whose range holds a channel, model/loop.py takes the lock vi, the local Kvi (slope of the 0.05 V segment that holds it), the channel's Kvp, slope_p at the controller's trim of the mode (read from TRIM_HIGH and TRIM_LOW in rtl/spectrumpair_ctrl.sv) in place of Ip, slope_i in place of Ii, and the corner's R, C2' and C_I. The loop in lock runs on these slopes, not on the DC currents. The bench prints bandwidth, crossover and margin for each code, and under the row names the bandwidth nearest either limit of 2 to 6 MHz (by ratio) and the least margin of each mode. The cold starts run logic_tb on the run's own file at N = 32, 16 and 31 (project row high31_cold_start). doc/model_fit.md has every fitted value, the loop at every serving code and the CPU of each stage at the three corners.

A fault in a copy (tests/faults/cp_int_sink_one_unit.patch, cp_int's sink mirror with one unit instead of twelve) leaves Ii at 31.8 uA on average, so bandwidth and margin still pass (5.57 MHz and 60.7 degrees at trim 2'b00 in a development run), but the model then needs DIV far late for cp_int to balance, the lock window never stays clear and the cold start ends in CAL_FAIL with reason no_lock, printed as a lock time of 30 us. A loop whose integral pump never balances has no lock point, so the model bench then runs the noise budget with `--no-lock`, which passes the free-running oscillator's phase noise to the output whole, and the jitter rows read the free-running figure. The fault check used to name high_jitter here and rerun this bench at tt, about 14 minutes alone at the end of CI; it now names int_pump_balance on the cp_pulse bench (about 2 minutes), and this paragraph records what the model bench does under the same fault. In a run of the fault at tt_27c_1v80 with the transfer runs (commit 8733c9a, on a patched copy), cp_int nets charge of one sign from -46 to +35 ps at both trims, the file takes the DC currents as its slopes, and all three cold starts end in CAL_FAIL with fail reason 5, printed as 30 us.

`tests/cases/model_params_nominal.txt` is written by hand from the planned loop values and is only a fixture of the unit tests (tests/test_model_step.py, tests/test_model_cold_start.py, tests/test_noise_budget.py and the assertion test of tests/test_logic_bench.py), whose known answers were worked out on it. It is not a fit.

### Testbenches

The testbenches are in benches/, so model/ holds only the models, model_params.sv and the top.

| Top | Plusargs | Output |
|---|---|---|
| step_tb | +params +mode +n +code +step_ps +tstop_ns +out | a header, then `ref_edge_s div_minus_ref_s` for every reference edge |
| logic_tb | +params +ops | result lines of one logic case (below), then `lock_us`, `band`, `fail_reason`, `state` and `assertion_failures` |

logic_tb prints `lock_us` (from the mark to the first rise of lock after it) only when lock rose after the mark. The register fields are read after the case's assertions are judged, so the reads never change a verdict. The model bench's cold start is logic_tb with an operations file that benches/model.py writes: NDIV, the mark, CTRL with enable and the mode, then `until lock 1 30` and `expect lock 1`. A cold start that does not lock within 30 us prints its lock time as 30 us, so the row judges it. The bench fails the cold start on a missing line, a vvp error or any assertion failure, and it prints `high_lock_us`, `low_lock_us` and `high31_lock_us` with their `_band` and `_fail_reason`. tests/test_model_cold_start.py runs it on the nominal file and on that file with the tuning scaled by 0.8, which must fail.

step_tb runs the loop models without the controller. The tank swings from time zero at the model's own lock state, the pumps are on, and the first DIV edge comes step_ps after the point where REF would lock it. The lock state follows from the tables. The static error e0 is where cp_int nets no charge per comparison, vp sits at vcm + R fref Q_prop(e0), and vi is where the tuning curve then gives N fref. Without charge tables and with matched pumps this is e0 = 0, vp = vcm and vi on the tuning curve at N fref. step_tb accepts a parameter file that tunes only some codes, as long as the one asked for is there.

## Agreement with the loop equation

tests/test_model_step.py runs step_tb on the nominal file with a 20 ps step (N = 32 at code 3, N = 16 at code 3) and compares it with `phase_step_error` of model/loop.py for the same loop values, with Kvi the local slope at the lock point. The nominal file gives each pump a charge slope 1.25 times its DC current, so the step stays inside the 20 ps over which the model applies the slope, and loop.py runs on the slopes.

| Time after the step (ns) | step_tb, high (ps) | loop.py (ps) |
|---|---|---|
| 0 | 20.000 | 20.000 |
| 6.7 | 18.704 | 19.810 |
| 33.3 | 9.305 | 11.315 |
| 66.7 | 1.260 | 1.465 |
| 133.3 | -1.220 | -1.505 |
| 266.7 | -0.771 | -0.765 |
| 533.3 | -0.535 | -0.536 |
| 1000 | -0.281 | -0.281 |

The low mode agrees to 1 fs with the high mode at every time shown. Over the whole 1.5 us the model error defined below is 11.5% in both modes, and 2.6% after 150 ns. The difference in the first cycles is expected. The model corrects at each reference edge, and loop.py treats the PFD as continuous with half a period of delay. The first correction is checked against its closed form instead: a pulse of net width e0 moves vp by Ip e0 / C2 and vi by Ii e0 / C_I (with the slopes for Ip and Ii), acting for one period less the divider delay and half the pulse. That gives 1.296 ps in both modes, and step_tb reads it within 1 fs.

The test's limits are 12% over the whole run and 10% after 150 ns. Doubling or halving Kvp or slope_i, or doubling slope_p, R or C_I in the parameter file gives at least 35% after 150 ns, and a step of the wrong sign gives more than 150%.

The charge tables have known answers of their own in the same test file:

- A constant qi of +0.6 fC makes cp_int net zero at e = -0.6 fC / 60 uA = -10 ps, because a table replaces the slope. step_tb starts at 290 ps for a 300 ps step and ends at -10 ps after 6 us. +1.2 fC gives -20 ps and -0.6 fC gives +10 ps.
- A qp table of 160 uA times e behaves as ip lines 1.5 times larger with slope_p equal to the larger current (within 3% over 600 ns), and the nominal file differs from both by more than 10%.

The model agreement rows of the settle bench use

    model_error_pct = 100 sqrt(sum_k (e_model(k) - e_run(k))^2) / sqrt(sum_k e_run(k)^2)

over the reference edges k from the step to the end of its window, where e is DIV minus REF at the PFD inputs and the two runs are paired edge by edge from the step. The window of the 300 ps step runs to the end of the record, and that of the 20 ps step to the 300 ps step. The small-step agreement rows use the same definition.

## Agreement with the transistor loop

The settle bench (benches/settle.py) applies two phase steps to the transistor front end, pumps, filter and bias around a behavioural oscillator and divider fitted at the corner, and the same steps to step_tb. In one transient per mode DIV steps 20 ps late once the loop has settled after the pump enable, and 300 ps late 24 cycles later. cp_prop runs at the controller's trim of the mode in every run of the bench, 2'b01 in the high mode and 2'b10 in the low mode. The loop note describes the fit and the settling run in its section "Settling run at each corner". Every line of the parameter file that step_tb reads is measured by the bench at the corner.

The small step is the one that shows the gain of the PFD and pumps near lock, because it stays within about 20 ps of the static error. The 300 ps step spends most of its first cycles where the charge follows the DC current.

| Lines | Measured by |
|---|---|
| tune, kvp_hz_per_v, div_delay_s | the oscillator fit runs on the code in use |
| r_ohm | Re Z(vp) at 100 kHz with the filter on the bias cell's vcm, so vcm's own source resistance (2.7 to 3.7 kohm) is included |
| c2_f, cint_f | the same ac run, plus the varactor capacitance of the fit |
| ip, ii | both pumps on the bias cell with their outputs held, DC, cp_prop at every trim |
| pfd_reset_s | the shorter of UP and DN over the last five cycles of the settling run |
| qp, qi | the transfer run below, less what the ideal PFD and the ip and ii currents give at the held outputs |

### Transfer run

benches/settle_transfer.sp holds ref_buffer (50 ohm source, 200 ps edges), pfd, phase_window, cp_prop at the mode's trim and cp_int on the bias cell, with the settling run's divider model, 2 kohm source and tspc_div2 load on fb. vp is held at vcm and vi at the fitted vi0 by sources, which read the charge. The pumps are on from the operating point. After nine reference cycles, in which the ref_buffer coupling capacitor settles, DIV steps through twelve offsets from -160 to +320 ps, two reference cycles each. The two cycles (one even, one odd, because the tspc_div2 on REF moves alternate edges by about 2 ps) are averaged. A third cycle was dropped as settling time before commit 3a7f7a1. In the runs of commit 3e4bcdd at tt_27c_1v80 the first and third cycles of every offset agreed within 0.5 ps and 0.5 fC, and within 0.1 ps from the second offset on, so it was not needed. The charge is the source current integrated over the period centred on the REF edge, so leakage is included. The error is DIV minus REF at vdd/2 at the PFD inputs, as in the settling run.

| DIV minus REF (ps) | cp_prop charge (fC) | cp_int charge (fC) |
|---|---|---|
| -148.8 | -33.18 | -11.776 |
| -28.3 | -11.91 | -4.343 |
| -8.0 | -2.91 | -1.250 |
| 2.2 | 2.41 | 0.861 |
| 11.0 | 7.98 | 2.744 |
| 22.2 | 13.14 | 4.460 |
| 32.0 | 17.76 | 5.991 |
| 92.0 | 32.48 | 10.930 |
| 332.0 | 74.04 | 25.264 |

The rows above are the high mode at tt_27c_1v80, cp_prop at 2'b01 (settle bench, commit aeb9222, nine of the twelve offsets). Three effects that the current tables miss stand out:

- cp_int nets no charge at -5.6 to +8.8 ps over the three corners rather than at zero.
- Within 20 ps of that point the charge of each pump rises 2.9 to 3.6 times faster than its current times the error. Beyond about 150 ps the slope returns to the DC current. The loop's small-signal gain near lock is therefore much higher than Ip R and Ii suggest.
- At the static error cp_prop delivers -3.4 to +0.7 fC per comparison, so vp sits within 6 mV of its rest level in lock.

The bench prints `static_error_ps` (where cp_int nets no charge), `prop_charge_fc` (cp_prop at that error), `charge_gain` (cp_int's slope within 20 ps of it over Ii at vi0), `prop_charge_gain` (the same for cp_prop over its current at vcm and the trim in use, `prop_ua`) and `vi_start_v` for each mode. The settling run starts from that lock state, with DIV late by the static error and vi at vi_start_v, and step_tb computes the same state from the tables.

### Results

One `signoff sim signoff/spectrumpair.toml settle --corner CORNER` run per corner on the schematics at commit aeb9222, all three with the same cell netlists. The settling figures are from the settling run with the behavioural oscillator and divider. The model errors are step_tb against that run, over the 24 reference cycles after the 20 ps step and the 48 after the 300 ps step. The distances before the steps are from the static error of the transfer run.

| Corner | Mode | Code | Trim | cp_prop (uA) | Static error (ps) | Charge gain, cp_int / cp_prop | Before the small step (ps) | Before the large step (ps) | settled_ps | Model error (%) | Without offsets (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | high | 2 | 2'b01 | 159.3 | -1.97 | 3.583 / 3.583 | -0.36 | -0.06 | 12.76 | 6.59 | 6.44 |
| tt_27c_1v80 | low | 2 | 2'b10 | 245.1 | 3.20 | 3.366 / 3.350 | -0.67 | -0.53 | 6.56 | 6.64 | 6.72 |
| ss_125c_1v71 | high | 1 | 2'b01 | 124.7 | 3.04 | 3.118 / 3.158 | -0.46 | -0.42 | 8.82 | 7.35 | 7.23 |
| ss_125c_1v71 | low | 0 | 2'b10 | 193.0 | 8.80 | 3.143 / 3.180 | -0.42 | -0.48 | 5.49 | 7.91 | 7.95 |
| ff_m40c_1v89 | high | 4 | 2'b01 | 204.6 | -5.59 | 3.176 / 2.868 | -0.86 | -1.19 | 15.59 | 5.18 | 4.73 |
| ff_m40c_1v89 | low | 6 | 2'b10 | 313.4 | -4.45 | 3.238 / 3.204 | -0.63 | -0.86 | 13.94 | 6.21 | 5.94 |

The settling rows (at most 100 ps) and the model agreement rows on the 300 ps step (at most 20%) are met in both modes at every corner.

| Corner | Mode | Small-step error (%) | Without alternation (%) | Alternation (ps) | Crossing, run / model (ns) | Overshoot, run / model (ps) |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | high | 28.16 | 12.24 | 1.79 | 41.0 / 38.3 | -7.12 / -4.32 |
| tt_27c_1v80 | low | 27.26 | 14.56 | 1.83 | 41.7 / 39.6 | -7.19 / -3.96 |
| ss_125c_1v71 | high | 25.89 | 10.56 | 1.91 | 44.4 / 45.6 | -7.83 / -5.08 |
| ss_125c_1v71 | low | 21.58 | 12.69 | 1.92 | 43.4 / 44.2 | -8.87 / -5.13 |
| ff_m40c_1v89 | high | 23.49 | 10.14 | 1.67 | 43.2 / 44.1 | -4.59 / -2.41 |
| ff_m40c_1v89 | low | 26.29 | 13.35 | 1.65 | 41.4 / 39.6 | -5.03 / -2.26 |

The small-step agreement rows (at most 20%) are missed in both modes at every corner, by 1.6 to 8.2 points. Two parts make up the difference:

- The alternate REF edges. The tspc_div2 that makes clk_ctl loads REF, so the run's edges sit 1.7 to 1.9 ps either side of their mean, and step_tb's reference has no such part. On a 20 ps step this is a large share of the run's own size, and without it the error falls to 10.1 to 14.6%. On the 300 ps step the same part is about 2%.
- The deeper overshoot. The run overshoots by 4.6 to 8.9 ps and the model by 2.3 to 5.1 ps. Both cross their starting level at the same time within 3 ns (38 to 46 ns after the step). The model takes the excess charge from the transfer table, whose offsets near lock are about 10 ps apart, and delivers it as one packet at the end of each comparison, so it carries the excess gain near lock only in part. Which of the two limits it more was not run.

Neither part is a parameter of the file, so the two rows stay in `signoff/pending` with these figures. The run's overshoot is the figure that shows the excess gain near lock, and it is the one to compare once the front end is repaired.

The bench's CPU by stage, from `cpu_s` and the stage figures of the same runs:

| Corner | Fit (s) | Pump sweeps (s) | Transfer runs (s) | Settling runs (s) | Icarus (s) | Bench (s) |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 128.1 | 5.6 | 41.6 | 119.8 | 0.5 | 295.6 |
| ss_125c_1v71 | 180.5 | 5.0 | 45.7 | 125.1 | 0.6 | 356.9 |
| ff_m40c_1v89 | 130.5 | 8.0 | 44.6 | 136.3 | 0.6 | 320.1 |

The runs were made two at a time with the machine's load average at 5 to 7. The fit takes 41 to 51% of the bench. Against the bench of commit 3e4bcdd, each fit run is 16 ns (high mode) or 20 ns (low mode) instead of 20 or 26 ns, and each transfer offset lasts two cycles instead of three. That pays for most of the settling runs, which grew from 64 to 104 reference cycles a mode. The same bench before these changes took 284 s at tt_27c_1v80 on an idle machine.

### What was not run

- The crossings of the specification's ranges and mismatch samples were not run on the settle bench.
- Only N = 32 and N = 16 were run, each at its controller trim (2'b01 high, 2'b10 low). The other trims are swept in the pump tables but not run in the loop.
- The bench writes the cp_prop table, the charge slopes and the qp table of each trim that it ran into its parameter file.

## Logic bench

The `logic` bench (benches/logic.py) compiles rtl/*.sv and model/*.sv with benches/logic_tb.sv, runs every case file in tests/cases/logic/, and runs the controller's reset test benches/logic_reset_tb.sv. It prints `cases`, `failures` (every expectation missed and every assertion failure that the case did not ask for) and `unknown_outputs`. A garbled case file, a failed compile, a simulator that exits early, a missing tool or a missing reset test stops it with a non-zero exit before any figure is printed.

### Case files

One command a line, `#` starts a comment. Times are in microseconds.

| Command | Meaning |
|---|---|
| `params PATH` | parameter file, relative to the project (default model/params_tt.txt) |
| `tune_scale [high\|low] FACTOR` | multiply the tuning curves (of one mode) by FACTOR, for a bank that is short or shifted |
| `write REG VALUE` | register write; REG is CTRL, NDIV, STATUS, BAND or 0 to 15 |
| `run US` | let time pass |
| `until lock\|lol 0\|1 US`, `until state NAME US` | wait for the condition, at most US; the expectations that follow judge it |
| `mark` | start the lock timer and the clk_cnt edge count |
| `expect lock\|lol\|cal_done\|cal_fail 0\|1` | lock and lol are read at the pins, the others through the register port |
| `expect state NAME`, `expect reason NAME`, `expect band C [C ...]`, `expect ndiv N` | read through the register port; a list of codes accepts any of them |
| `expect cnt_edges N` | clk_cnt edges since the mark |
| `expect check_count N` | the count of the last CHECK window, read inside the controller |
| `expect lock_within US` | lock rose within US of the mark |
| `ref stop\|start`, `ref skew PS` | stop or restart the reference on its grid, or move its next rising edge |
| `tank silent\|release`, `tank mode high\|low` | force the tank silent or into one mode, then release it |
| `tank switch high\|low N` | force the controller's mode, trim and divider registers to that mode and N without a restart, as a mode write with the core left running; `tank release` lets them go |
| `expect built_mode high\|low\|none` | the mode that has built up in the oscillator model, none for a silent tank |
| `expect lo_ratio N PERCENT` | LO edges per reference edge over the next 16 reference cycles, within PERCENT of N |
| `assertion mode\|ratio\|window` | this assertion must fire in the case |

State names are OFF, BIAS, PRESET, START, SEARCH, CHECK, TRACK and CAL_FAIL. Reason names are none, no_oscillation, wrong_mode, too_fast, too_slow, no_lock, n_refused and n_unreachable. A register read gives up after 1 us (the reference may be stopped) and then counts as a miss.

### Cases

| Case | Stimulus | Expected |
|---|---|---|
| cold_start_high_32, cold_start_high_31, cold_start_low_16 | cold start at 4.80, 4.65 and 2.40 GHz | lock within 20 us at one of the two codes around the channel (1 or 2, 3 or 4, 2 or 3) |
| mode_change_locked | locked at 4.80 GHz, then N = 16 and the low mode | restart from PRESET, lock at code 2 or 3 |
| enable_drop_search | enable low during SEARCH, later high again | OFF, no lock, then lock |
| reference_stop | reference stopped in lock | lock low and lol high within 0.2 us, lol held until cleared, lock again |
| out_of_window | one reference edge 300 ps late | lock low and lol high within 40 ns, lock again |
| n_refused | N = 64, then 15, in lock | N stays 32, reason n_refused, lock held |
| bank_short_slow, bank_short_fast | tuning scaled so that code 0 is 5% slow, or code 7 5% fast | CAL_FAIL, too_slow at code 0 or too_fast at code 7, no lock |
| end_code7_low_fast, end_code0_low_slow | low mode scaled so that code 7 counts 130, or code 0 counts 126 | CAL_FAIL, too_fast or too_slow, no lock |
| n_unreachable_low, n_unreachable_high | N = 32 in the low mode, N = 63 in the high mode | CAL_FAIL, n_unreachable, no clk_cnt edge and no mode built up; the low case then locks after a write of N = 16 |
| boundary_code0, boundary_code7 | 4.80 GHz 1% past the midpoint of codes 1 and 0, or 6 and 7 | lock at code 0 or 7 |
| restart_bit | restart bit written in lock | restart from PRESET, lock at code 1 or 2, no lol |
| silent_tank | tank forced silent | CAL_FAIL, no_oscillation, no clk_cnt edge |
| tank_stops_locked | tank forced silent in lock | lock low and lol high within 0.1 us, no clk_cnt edge, lock stays low |
| wrong_mode | tank forced into the high mode, low mode selected | CAL_FAIL, wrong_mode, and the mode assertion fires |
| mode_switch_running | tank switched to the low mode at N = 16 in lock, then back to the high mode at N = 32 | old mode still built 20 ns after each switch and the new one 40 ns after it, LO within 5% of the new N at once and within 1% in lock again, lol set, no assertion |

The boundary cases sit 1% past the midpoint, just over one count of the 128-cycle window (0.78%). A first version at 0.3% read 130 counts at code 0 and 126 at code 1, an equal distance from 128, and the search kept code 1. The count cannot resolve that, so the case was moved out to 1%. The loop still locked on code 1 at 0.3%.

The tune_scale factors are worked out from model/params_tt.txt at vcm, so each comment holds for that file (the bank short by 5% scales the high mode by 0.92261 or 1.14584, the boundary cases by 0.97049 and 1.09362, the near ones by 0.97726 and 1.08594, and the end-code cases scale the low mode by 1.08427 and 0.95445). The count of a frequency between two counts reads either, by the phase of clk_cnt at the window's start, so the end-code cases check the count that they read. A channel that falls between two codes reads within one or two counts of 128 at both, and the rounding of the count decides between them. At a cold start to 4.80 GHz, codes 1 and 2 run 1.07% above and 0.65% below the channel and count 129 and 127, an equal distance, so the search keeps code 1. Either code reaches the channel with vi inside its range, so the cold start, restart and mode change cases accept both codes around the channel. The boundary and bank cases still ask for one code.

### Results

`signoff sim signoff/spectrumpair.toml logic --corner tt_27c_1v80` at commit 20b06c1, on model/params_tt.txt (the bench has no corners, so it runs once at tt_27c_1v80):

| Figure | Value |
|---|---|
| cases | 23 |
| failures | 0 |
| unknown_outputs | 0 |

Every case passed. Lock comes 14.43 us after the mark in every cold start of the bench, because the sequencer's times are fixed in clk_ctl cycles. The mark comes one clk_ctl cycle (13.3 ns) before the enable write completes. The cold starts kept codes 1, 3 and 2 for 4.80, 4.65 and 2.40 GHz. The whole bench took 65 s of CPU.

At commit d52374a, where mode_switch_running was added, the same command ran 19 cases with no failure and no unknown output, in 60 s of CPU. In that case lo averages 15.69 times the reference over the 16 reference cycles from 40 ns after the switch to the low mode, and 32.88 times after the switch back, before the loop pulls it onto N.
