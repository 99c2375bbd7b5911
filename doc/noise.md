# Noise budget

The jitter rows are judged on an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so `model/noise_budget.py` builds the output phase noise from simulated sensitivities and device noise densities, shapes it with the fitted loop and integrates it from 10 kHz to 40 MHz. The model bench runs it once per corner, in the corner's environment, as

    python3 model/noise_budget.py --params PATH/model_params.txt --out DIR

It prints `high_jitter_ps` (4.80 GHz, N = 32) and `low_jitter_ps` (2.40 GHz, N = 16), each source's jitter and share, and the figures in the tables below. Every jitter and phase noise figure it gives is an estimate, and its first line of output says so. It exits non-zero when a deck fails, a measurement is missing or an input cannot be read, and it writes its decks, logs and spectra (`noise_spectra_high.txt`, `noise_spectra_low.txt`) to DIR.

## Lock point

Each mode is evaluated where its loop would lock. The bank code is the one whose tuning curve comes nearest to N f_ref at vi = vcm, as the band search would choose it, and vi is where that curve reaches N f_ref. vp sits at vcm. The loop is `LoopParameters` from model/loop.py with the mode's Kvp, the local Kvi of the tuning segment at that vi, cp_prop's measured charge slope near lock at the controller's trim of the mode (slope_p, with the trim read from TRIM_HIGH and TRIM_LOW in the RTL) in place of Ip, cp_int's (slope_i) in place of Ii, and R, C2', C_I and f_ref from the parameter file. When cp_int nets charge of one sign over the whole transfer run, the loop has no lock point. The model bench then passes `--no-lock`, and the budget gives the free-running oscillator's phase noise to the output whole, with no other source, so the jitter rows read the jitter of an unlocked oscillator. The pump noise itself is read with cp_prop at trim 2'b10, the largest of the two trims, so it is an upper bound in both modes.

## Oscillator

The oscillator's phase noise has four parts.

**Impulse sensitivity.** `benches/noise_isf.sp` runs the oscillator at its lock point with the bias cell, cml_out into 150 fF per side and the divider's input stages as loads. After 24 cycles of settling it puts 24 charge kicks into the tank, 5 ps wide: 12 of 15 fC into a_p, then 12 of 5 fC into b_p, 7.618 periods apart, at 200 time steps a cycle. The rising crossings of v(a_p) - v(a_n) around each kick (four before it, and four after skipping three) are fitted with a quadratic drift plus a step. The step over the charge is the ISF h(x) in rad/C at the kick's phase x. A Fourier series to the fourth harmonic is fitted to each node's 12 points, and a_n and b_n use the p-side ISF half a cycle later. A short run without kicks measures the frequency first, so that each node's kicks step 0.618 of a cycle apart (see the note "Noise budget: charge kicks bunched in the cycle"). The divider is cut after its first TSPC cell (see the note "Noise budget: kick transient too slow with the whole divider").

**Core devices.** `benches/noise_devices.sp` holds each noise-carrying core device at 16 points of one settled cycle, with its terminal voltages from the transient, and reads its drain current noise with .noise from 1 kHz to 10 GHz. These are the PMOS pair, the NMOS pair, the coupling pair that the mode selects and both active tails. The density at 1 GHz is taken as the white level and the rest as flicker.

- White noise adds in power over the cycle, so the phase-rate density is the cycle mean of h^2 S_w.
- Flicker is one slow process whose size follows the bias, so its amplitude is averaged first. The density is the square of the cycle mean of h sqrt(S_f), and only the mean of the effective ISF turns flicker into close-in phase noise.
- A pair device injects at its drain, and its partner does the same half a cycle later. A tail's noise splits between its pair in proportion to their drain currents at each point.

**Tank losses.** With the core disabled, `benches/noise_osc.sp` measures the 2x2 impedance of the differential ports of tanks A and B at the carrier. The passive network's noise currents have the correlation 4kT Re(Z^-1), which is weighted with the ports' ISFs (h at a_p minus h at a_n, and the same for b).

**Control-node FM.** Low-frequency noise on a node that tunes the tank becomes frequency noise. These nodes are the 16 varactor gates (each biased through its own gate resistor from var_g1 or var_g2), vi_shift and the tail gates. A gate moved by dV changes its varactor's charge by C'(V) dV at every point of the cycle, which the tank node sees through the coupling capacitor. The frequency per volt of a gate is therefore the cycle mean of h C'(V) dV/dx times f, with C'(V) from a C-V sweep of the same device in `benches/noise_varactor.sp`. Each family (the vp gates, and the vi and vi_shift gates) is then scaled to its fitted Kvp or local Kvi. A tail gate's weight is the cycle mean of h_tail gm over 2 pi. At the operating point, `benches/noise_osc.sp` sums the node voltages with these weights in a behavioural source (noiseless in ngspice, 1 V per MHz) and runs .noise on it, which keeps the correlation between the nodes. vp and vi are held by sources in that deck, because their noise belongs to the filter and the pumps.

**Direct pushes.** The kick fit sees only the first cycles after each kick. A change of tail current changes the swing, and the swing moves the varactor gates' bias through their gate resistors over tens of ns, which the kicks miss. The script therefore measures the tail and reference paths directly in `benches/noise_push.sp`. It runs the oscillator at its lock point for 150 ns at 50 steps a cycle, with current sources that the script places inside a copy of vco_core's netlist:

- After 50 ns of settling, gm times 5 mV is drawn from the drain of each active tail, as a 5 mV step on the tail gates would.
- After another 40 ns, 20 uA is drawn from the reference of the vp varactors (var_g2), and the shift of both references is read from the transient.

The carrier and the references are read over the last 8 ns of each segment. The drift over the last two windows of the settling segment is extended linearly and removed. The tail push gives the carrier shift per ampere of tail current. Each tail gate's weight is that figure times the tail's mean gm, and the tails' own flicker reaches the carrier through the same figure, in place of the kick-based mean ISF. The kick-based tail weights are kept only for a printed ratio. The reference ratio (the measured shift over the shift that the gate weights predict for the measured move of both references) scales every varactor gate weight and, with them, vi_shift. The script fails when the reference push and its prediction differ in sign.

## Loop

**Pumps.** `benches/noise_loop.sp` reads each pump's output current noise into its held output (vp at vcm, vi at its lock value) through a zero-volt source and a noiseless current-controlled source. It does so once with both switches steered to the output and once with both parked. In lock both switches conduct only during the reset overlap (pfd_reset_s), a duty d of 1.5% at 100 ps. The white part of the extra noise is gated with d, which is an upper bound for a 100 ps window. Flicker is slow against the window, so it adds a charge i_n t_on each cycle and enters with d^2.

**Filter resistor and vcm.** The same deck reads the Norton current from vp into a held vp through the filter's R to the bias cell's vcm. It contains the resistor's noise and the noise of vcm over R.

**Reference path.** The reference comes from a 50 ohm source with 200 ps edges and a 200 fF pad into ref_buffer, which drives a PFD input. The .noise density at the self-biased first stage (node mid) is folded at f_ref into 0 to f_ref/2 and divided by the squared slew rate of mid at its falling edge, which gives the edge timing density.

**Divider and PFD.** This part is a kT/C estimate, not a .noise run. Each of six switching edges (div_buffer, the cml_div23 latch, its output stage, the ref_buffer output and both PFD inputs) carries kT over an assumed 10 fF, divided by its squared slew rate (read at ck_p - ck_n, clk1 and mid). The sum is white and sampled at f_ref. In a 2/3 chain only the first cell retimes the output edge, so the later TSPC cells are left out.

Each source reaches the output phase through its own transfer, with T the open loop of model/loop.py:

| Source | Input | Transfer to output phase |
|---|---|---|
| oscillator | free-running phase | 1 / (1 + T) |
| reference, divider and PFD | phase at the PFD input (2 pi f_ref times the edge timing) | N T / (1 + T) |
| cp_prop, filter R and vcm | current into vp | 2 pi Kvp Z_p / (s (1 + T)), with Z_p = R / (1 + s R C2') |
| cp_int | current into vi | 2 pi Kvi / (s^2 C_I (1 + T)) |

The jitter is the square root of the integral of S_phi from 10 kHz to 40 MHz, divided by 2 pi f_out, where S_phi is the one-sided phase density (2 L(f)). Sources add in power.

## Bias filters in vco_core

The first budget found the free-running oscillator at -72.9 dBc/Hz at 1 MHz (4.80 GHz, tt_27c_1v80), nearly all of it control-node FM from the flicker of the tail-bias diode M12, the ladder mirror M38 and the bias cell (see the note "vco_core: bias flicker frequency-modulates the oscillator"). vco_core now places an RC low-pass behind each of them:

| Node | Filter | Corner | Bypass while |
|---|---|---|---|
| bias_f (tail gates) | R63 res_xhigh_po_0p35 L = 700 um (4.0 Mohm), C35 MIM 50 x 50 um (4.4 pF) to vss | 9 kHz | en low (M59) |
| mirror_f (gate of the ladder source M36) | R64 as R63, C36 as C35 but to vdd | 8 kHz (with the 0.6 pF gate of M36) | en low and 90 ns after (M60) |
| sink_f (gate of the vi_shift sink M40) | R65 L = 350 um (2.0 Mohm), C37 25 x 25 um (1.1 pF) | 70 kHz | en low (M61) |

The filters and the hold delay take about 11 pF of MIM (6100 um2) in all. C36 returns to vdd because M36 is a PMOS source, so a supply step does not move its gate-source voltage. The bypass switches let every filter follow its source while the core is off, so they are settled by the end of the controller's BIAS and PRESET states. The loop removes the oscillator's own noise only well inside its bandwidth of about 5 MHz, so the filters must act over the whole band from 10 kHz to 40 MHz, and their corners sit below its start.

A held node cannot charge the tail gates at enable (0.9 pF from 0 to 0.82 V), so the tails take a separate path. For the first 90 ns after en rises (hold_b high, from R66 and C38 through an inverter) the tail gates charge from the diode through M13 and M67, as before the change. They then move to bias_f through M64 and M68, which has held its value since en rose. The vi_shift sink and the ladder source are isolated from the diode's dip at enable in the same way.

## Results at tt_27c_1v80

Run: `model/noise_budget.py` with tests/cases/model_params_nominal.txt at tt_27c_1v80, started by `signoff sim` through a configuration outside the project with every leaf cell as its schematic netlist, on the vco_core with the bias filters. The model bench with fitted parameters has not run yet, so the lock point comes from the hand-written file: code 3 at vi = 0.933 V in both modes, where the transistor oscillator runs at 4.732 and 2.324 GHz rather than at N f_ref. All figures are estimates.

| Source | 4.80 GHz jitter | Share | 2.40 GHz jitter | Share |
|---|---|---|---|---|
| oscillator | 0.565 ps | 45.5% | 0.312 ps | 20.3% |
| filter R and vcm | 0.605 ps | 52.2% | 0.605 ps | 76.5% |
| pumps | 0.106 ps | 1.6% | 0.106 ps | 2.3% |
| reference buffer and 50 ohm source | 0.054 ps | 0.4% | 0.054 ps | 0.6% |
| divider and PFD | 0.037 ps | 0.2% | 0.039 ps | 0.3% |
| total | 0.837 ps | | 0.692 ps | |

| Figure | 4.80 GHz | 2.40 GHz |
|---|---|---|
| L(1 MHz), free-running oscillator | -95.5 dBc/Hz | -106.7 dBc/Hz |
| of which control-node FM | -96.7 dBc/Hz | -108.0 dBc/Hz |
| of which core devices | -101.9 dBc/Hz | -112.9 dBc/Hz |
| of which tank losses | -119.2 dBc/Hz | -127.6 dBc/Hz |
| tail push, carrier shift per mA of tail current | -60.6 MHz | -17.8 MHz |
| tail push against the kick weights | 3.07 | 1.18 |
| reference push, 20 uA from var_g2 (var_g2 moves -30.6 and -31.8 mV) | +10.4 MHz | +4.0 MHz |
| reference push against the gate weights | 0.75 | 0.56 |
| drift removed from the tail push | 1.7 MHz | 0.09 MHz |
| Kvp from ISF and C-V (file: 210, 105 MHz/V) | 252 MHz/V | 72 MHz/V |
| Kvi from ISF and C-V (file: 300, 150 MHz/V) | 420 MHz/V | 138 MHz/V |
| closed-loop bandwidth of the file's loop | 5.25 MHz | 5.25 MHz |
| ISF fit residual, against the largest coefficient | 3.2% | 4.5% |
| CPU time, both modes | 331 s | |

The filter, pump and reference figures are equal in both modes because the nominal file halves Kvp, Kvi and N together, which leaves the loop and the timing transfer unchanged.

![Closed-loop phase noise by source](phase_noise.png)

The plot is generated by `python3 scripts/plot_phase_noise.py RUN_FOLDER doc/phase_noise.png tt_27c_1v80` from the spectra of this run.

Both estimates meet the specification's 1.5 ps, and the stretch goal of 1.2 ps. What is left of the oscillator's noise is white FM from the thermal noise of the varactor gate resistors (R15 to R30), which a split of the FM .noise run at 1 MHz ranks first (scratch copy of the high-mode deck), and the tails' own flicker. The bias nodes no longer appear among the leading contributors.

Before the filters, the same script without the pushes gave 5.97 ps at 4.80 GHz and 5.98 ps at 2.40 GHz (oscillator 5.94 and 5.95 ps, L(1 MHz) -72.9 and -78.9 dBc/Hz, of which control-node FM -72.9 and -78.9 dBc/Hz). The pushes raise the tail path by 3.07 in the high mode, so that estimate was low. The present script was not rerun on the old core.

The largest source is now the filter resistor and vcm. The filter's Norton current is 14.9 pA/rtHz at 1 MHz against 1.29 pA/rtHz from R alone, so the noise of vcm over R sets the 0.61 ps. Computed from the spectra of this run, an RC of 200 kohm and 8 pF (corner 100 kHz) between vcm and the filter resistor would lower that part to 0.13 ps at 4.80 GHz, including the new resistor's own noise. The preset switch would keep the unfiltered vcm, and the mean proportional current (pump mismatch times the reset duty, about 0.2 uA) would shift vp by about 50 mV, which the integral path takes up. This is a change to loop_filter, which has not been made. The split by device below shows where that noise comes from.

## Other corners

The script also ran at the two other corners with the same nominal file, on the same core, and failed at neither. The jitter rows hold at the typical corner only, so these figures are for information.

| Corner | 4.80 GHz | of which oscillator | 2.40 GHz | of which oscillator | CPU time |
|---|---|---|---|---|---|
| ss_125c_1v71 | 0.751 ps | 0.417 ps | 0.657 ps | 0.201 ps | 423 s |
| ff_m40c_1v89 | 0.900 ps | 0.642 ps | 0.815 ps | 0.517 ps | 292 s |

Before the filters, the script without the pushes gave 1.36 and 2.34 ps at ss_125c_1v71 and 8.75 and 9.73 ps at ff_m40c_1v89.

At ss_125c_1v71 in the high mode the kick weights predict almost no tail shift, and the push is 74 times that prediction. This is why the script takes the tail path from the push itself and uses the kick weights for the tail only as a check.

## Filter resistor and vcm by device

`benches/noise_vcm.sp` (in benches/blocks.toml) holds vp at vcm and reads the noise current from vp through R into the bias cell, with each output of the bias cell loaded by a diode. ngspice's noise analysis gives every device's part, which the deck prints at 100 kHz, 1 MHz, 3 MHz and 10 MHz. It also prints the series impedance of R and vcm, with C2 taken out by a copy of the filter on an ideal vcm.

At 1 MHz the beta multiplier's own noise, copied into the vcm branch by MV1, is 99.4% of the power. Most of it is the flicker of MN1 (W = 2 um, L = 1 um), which is 10.7 of MN1's 11.5 pA/rtHz. The vcm branch itself (MV1, R2 and MV2) and R each give about 1 pA/rtHz. The shares below weight each device's part of the filter current over frequency with the high-mode filter spectrum of the model run, so they add up to the filter's 66.3%.

| Source | Current into vp at 1 MHz | Share of the high-mode jitter |
|---|---|---|
| MN1, core diode | 11.50 pA/rtHz | 36.8% |
| MP2, core PMOS diode | 5.52 pA/rtHz | 10.6% |
| MN2, core K = 4 device | 5.79 pA/rtHz | 9.8% |
| MP1, core PMOS mirror | 3.65 pA/rtHz | 4.7% |
| R1, core 5.5 kohm | 3.12 pA/rtHz | 3.6% |
| MV1, vcm mirror | 0.96 pA/rtHz | 0.3% |
| R2 and MV2, vcm load | 0.50 and 0.53 pA/rtHz | 0.2% |
| filter R | 0.98 pA/rtHz | 0.4% |
| total | 14.89 pA/rtHz | 66.3% |

Runs: noise_vcm at commit 2d1927b (the same figures as at a725824), and the model bench at tt_27c_1v80 on commit 3e4bcdd (high_jitter_ps 1.334, low_jitter_ps 1.090, filter share 66.3% and 43.0%). The shares come from a scratch copy of the tt noise_vcm deck swept from 1 kHz to 100 MHz.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| vcm (V) | 0.902 | 0.928 | 0.884 |
| total at 100 kHz / 1 MHz / 3 MHz / 10 MHz (pA/rtHz) | 33.6 / 14.9 / 11.2 / 7.4 | 31.6 / 14.9 / 11.6 / 7.2 | 35.8 / 15.3 / 11.2 / 7.6 |
| beta multiplier core at the same points | 33.5 / 14.8 / 11.1 / 7.2 | 31.5 / 14.8 / 11.5 / 7.1 | 35.7 / 15.2 / 11.1 / 7.5 |
| vcm branch (MV1, R2, MV2) | 2.0 / 1.2 / 1.1 / 1.0 | 1.9 / 1.3 / 1.2 / 1.0 | 2.2 / 1.2 / 1.1 / 1.0 |
| filter R | 0.98 / 0.98 / 0.98 / 1.03 | 1.03 / 1.04 / 1.04 / 1.11 | 0.94 / 0.94 / 0.94 / 0.97 |
| MN1 alone at 1 MHz, of which flicker | 11.5, 10.7 | 11.0, 10.0 | 12.1, 11.5 |
| R (kohm) | 10.00 | 11.97 | 8.36 |
| R and vcm at 1 kHz (kohm) | 13.18 | 15.69 | 11.08 |
| R and vcm at 3.5 MHz (kohm) | 13.08 - j0.57 | 15.48 - j0.85 | 11.03 - j0.38 |
| vp node at 3.5 MHz, with C2 | 12.32 kohm, -19.9 deg | 14.01 kohm, -25.6 deg | 10.66 kohm, -15.1 deg |

Run: `signoff sim benches/blocks.toml noise_vcm --corner CORNER`, commit 2d1927b, under 1 CPU-second a corner. vcm's noise is 15 times R's at 1 MHz at every corner. The vcm source resistance of about 3.2 kohm adds to R in the loop, and the model bench already fits R at 1 kHz with it (13.18 kohm at tt).

### Low-pass on the gate of MV1

This filter is not in the bias cell. With it, the whole-loop lock and cycles decks found no operating point at ff_m40c_1v89 in the check run of commit b2ca733 (doc/failures/bias-vcm-gate-filter-operating-point.md), so cells/bias.sch is back to its earlier state. The design and runs below are kept for the next attempt.

Because the noise comes from the core and reaches vcm through the gate of MV1, the bias cell now places an RC between p1 and that gate. R3 is 200 kohm (res_high_po_0p35, L = 220 um) and C2 is 8.8 pF to vdd (cap_mim_m3_1, two 50 x 50 um plates), a corner of about 90 kHz. C2 returns to vdd because MV1 is a PMOS, so a supply step does not move its VSG. No DC flows in R3, so the mean proportional current still shifts vp only through the vcm source resistance, 3.18 mV per uA at tt as before. R and vcm in series read 13.18 kohm at 1 kHz and 13.08 - j0.56 kohm at 3.5 MHz, against 13.08 - j0.57 kohm without the filter.

The RC between vcm and the loop filter's resistor was not built. With 200 kohm and 8 pF the mean proportional current would shift vp by 200 mV per uA, the model bench would read R at 1 kHz as 213 kohm, and at 3.5 MHz the 8 pF would add -j5.7 kohm in series with R.

C2 sits near vdd while en is low and must fall by about 1.2 V at enable, which p1 cannot supply without slowing every output. The cell therefore charges C2 in two steps while MV1 runs from p1 through a transmission gate:

- For about 120 ns after en rises, a diode of 12 mirror units on 1.9 kohm takes C2 to within about 50 mV of p1.
- For about 200 ns after that, a replica of two mirror units (MR1 to MR5, fed from p1) sets C2 to the p1 level, and R3 is tied to p1.
- MV1 then moves to C2 and the replica turns off.

The replica's PMOS diode is 4% narrower than two mirror units, because its NMOS mirror and MR1 run at lower drain voltages than the core. At the end of the hold C2 is still 4 to 6 mV above p1, which R3 removes with a time constant of about 1.8 us. Every switch is a transmission gate. A PMOS alone with its body at vdd is nearly off at the p1 level (0.54 V), and in series with the gate it added 27.6 pA/rtHz at 100 kHz (see the note "bias: vcm gate filter start-up"). The gate switch that stays on (MG3 and MG4, W = 10 um) adds 0.24 pA/rtHz.

| Figure | Before | After |
|---|---|---|
| noise into vp at 100 kHz / 1 MHz / 3 MHz / 10 MHz, tt (pA/rtHz) | 33.6 / 14.9 / 11.2 / 7.4 | 19.2 / 1.96 / 1.53 / 1.45 |
| the same at ss_125c_1v71 | 31.6 / 14.9 / 11.6 / 7.2 | 15.0 / 1.89 / 1.62 / 1.54 |
| the same at ff_m40c_1v89 | 35.8 / 15.3 / 11.2 / 7.6 | 24.1 / 2.18 / 1.50 / 1.39 |
| core at 1 MHz, tt | 14.8 | 0.96 |
| R3 at 1 MHz, tt | | 0.66 |
| R and vcm at 3.5 MHz, tt (kohm) | 13.08 - j0.57 | 13.08 - j0.56 |
| high_jitter_ps, tt | 1.334 | 0.797 |
| low_jitter_ps, tt | 1.090 | 0.834 |
| filter share of the high-mode jitter | 66.3% | 5.7% |

Runs: noise_vcm at commits 2d1927b (before) and d92a64f (after), and the model bench at tt_27c_1v80 on commits 3e4bcdd (before, 11.3 CPU-minutes) and d92a64f (after, 14.2 CPU-minutes on a loaded machine). Every row of the model bench holds at tt in both runs, and the high-mode estimate now meets the 1.2 ps stretch goal. R at 1 kHz reads 13.18 kohm and the bandwidths 3.73 and 3.69 MHz in both runs.

| Source (tt_27c_1v80) | High mode before | Share | High mode after | Share | Low mode after | Share |
|---|---|---|---|---|---|---|
| oscillator | 0.760 ps | 32.5% | 0.760 ps | 91.0% | 0.815 ps | 95.6% |
| filter R and vcm | 1.087 ps | 66.3% | 0.190 ps | 5.7% | 0.136 ps | 2.7% |
| pumps | 0.134 ps | 1.0% | 0.134 ps | 2.8% | 0.095 ps | 1.3% |
| reference buffer and 50 ohm source | 0.047 ps | 0.1% | 0.047 ps | 0.4% | 0.047 ps | 0.3% |
| divider and PFD | 0.032 ps | 0.1% | 0.032 ps | 0.2% | 0.033 ps | 0.2% |
| total | 1.334 ps | | 0.797 ps | | 0.834 ps | |

The oscillator is now the largest source in both modes.

These runs shaped the noise with the DC pump currents. The model bench now shapes it with the charge slopes measured near lock, which are 3.2 to 3.6 times the DC currents until the front end is repaired (design review G1), so the loop is near 11 MHz and suppresses more of the oscillator's noise. With the slopes and without the filter, the model bench at tt_27c_1v80 gives 0.670 ps in the high mode and 0.616 ps in the low mode (commit 8f56373). With the filter and the slopes it gave 0.485 and 0.534 ps (commit 569cc87). These figures belong to a loop that misses its bandwidth and margin rows, and they will rise when the front end is repaired and the loop returns near 3.5 MHz.

The start-up and the disabled pumps were run again on commit d92a64f, with `signoff sim benches/blocks.toml bias_start` (about 1 CPU-second) and `signoff sim signoff/spectrumpair.toml cp_pulse` (147, 155 and 178 CPU-seconds at tt, ss and ff). Both rows of cp_pulse hold at every corner.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| bias_start, time to 90%, outputs / vcm (ns) | 55.8 / 64.6 | 87.6 / 93.3 | 22.5 / 39.9 |
| bias_start, vcm at 1 us (V) | 0.896 | 0.924 | 0.876 |
| bias_start, vdd current with en low (nA) | 0.74 | 14.3 | 0.19 |
| cp_pulse, disabled, largest vp - vcm (mV) | 4.31 | 4.36 | 4.78 |
| cp_pulse, disabled, largest vi - vcm (mV) | 0.42 | 0.91 | 0.27 |

Before the filter these were 50 / 63, 82 / 92 and 22 / 39 ns, 0.902, 0.937 and 0.879 V, 0.054, 1.1 and 0.054 nA, and in cp_pulse 4.40 / 0.52, 4.49 / 0.45 and 4.82 / 0.51 mV (doc/pumps.md, commit a69d6ff). The outputs are 6 ns slower at tt and ss, because MR1 adds two mirror units to p1. vcm at 1 us is 3 to 13 mV below its settled value because of the replica's residual error, which also sets the larger vi deviation at ss. The added MIM is 6800 um2 (C2, and 1.8 pF each in C3 and C4 for the step timing).

## Limits of the estimate

- The ISF is measured on the tank nodes only. Pair devices inject at their drains, and the ISF of the tail nodes is taken as zero.
- The noise at each of the 16 points is that of a device held at those voltages. Capacitive currents over the cycle are left out.
- The tank losses come from the disabled core at the carrier frequency, and noise near the carrier's harmonics is weighted as at the carrier.
- Both pushes are read 40 and 60 ns after their steps. In the low mode at tt_27c_1v80 the carrier was then still moving by 0.8% (tail) and 1.5% (reference) of the step every 4 ns, so both are somewhat low. The push gives one sensitivity for both active tails, weighted by their gm.
- The varactor gate weights share one scale per family and then the reference ratio. The bias line's noise is taken at the balanced operating point, not in oscillation.
- The gating of the pumps' white noise is an upper bound, and the divider and PFD figure rests on the assumed 10 fF.
- No mismatch run is made.

## CPU time

About 5 to 7 minutes a corner on one core of a fully loaded machine. Most of it goes to the two kick transients (about 40,000 time steps each) and the two push transients (about 36,000 and 18,000 steps). A kick run is repeated only when its kicks bunch in the cycle, which the frequency run before it avoids unless the oscillator drifts by more than about half a percent.
