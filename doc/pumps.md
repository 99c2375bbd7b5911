# Charge pumps, loop filter and bias

Both pumps steer their currents instead of switching them on and off. Each source and sink runs all the time, and a pair of switches sends its current either to the output or to a park node. In cp_int and cp_prop a follower holds the park node at the output voltage, so the switch nodes wait at the voltage they will see when they switch over. That removes most of the charge sharing that a rail-parked pump puts on the output with every reset pulse. cp_int adds a replica branch and an amplifier that set the source to the sink at the output voltage.

All figures below are from the schematics (xschem netlists with junction areas), with the bench and corner named in each table.

## cp_int

- The sink is an NMOS mirror (12 units of 5 uA) from ibias. The source is 8 units of pfet_01v8_lvt at L = 0.5 um, and its gate vbp comes from the replica loop.
- The replica is half of one output branch: source, an on-switch copy of each switch, and sink, meeting at node x. A two-stage loop (lvt NMOS pair, 10 uA tail, then the replica source) drives vbp until x equals vi, with 1 pF Miller compensation from vbp to x. The main source then delivers the sink current at the output voltage, switch drops included.
- The park follower is a 5-transistor lvt follower with a 10 uA tail and 0.5 pF on the park node. In lock it only absorbs the up/down difference, because the replica keeps the two currents matched.
- The up switch and its park twin are identical (pfet_01v8_lvt, W = 4 um, L = 0.35 um), and so are the down switch and its twin (nfet_01v8, W = 1 um). Because of that the switch nodes do not move when the current is steered.
- en low switches off the sink gate and a nominal-VT source switch (W = 40 um, a copy at half size sits in the replica). The replica loop and the park follower stay biased. The pump then starts without slewing vbp, and the switch nodes stay at the output voltage, so up and down can keep toggling without moving vi. The cell draws no current only when its ibias is off.

Rail parking, a park node shared with the replica, and a series enable gate at the output were each tried first and failed. The notes in doc/failures/ give the figures.

## cp_prop

- The reference current is made inside the cell. An amplifier (lvt NMOS pair, 10 uA tail from ibias) holds 5/9 of vdd across four series copies of the filter resistor (res_high_po_1p41, L = 42.22 um), and a degenerated PMOS copy of that branch feeds 25 uA into an NMOS diode (5 units), mirrored to a PMOS diode (pfet_01v8_lvt, L = 1 um). Ip is then (5/9) vdd / 4R times the mirror ratio, so Ip R follows the supply and neither the resistor corner nor the bias cell.
- We chose the divided supply as the reference because the IP has no bandgap and vcm is worse. vcm moves from 0.818 to 1.045 V over the crossings (bias_start), which is -9% to +16% of its tt value, while the supply stays within 5%. A reference current from vcm would also carry the bias cell's start-up and load into the proportional gain.
- The sources and sinks are split into 21, 7 and 25 units of 5 uA (105, 35 and 125 uA nominal). The 21 units are always on, and trim0 and trim1 switch the gates of the 7 and 25 unit segments between the bias line and the off rail. Trim 2'b01 serves the high mode and 2'b10 the low mode, because the low mode has about two thirds of the high mode's Kvp/N. Each mode then has a code on either side of its own.
- The sources use L = 1 um because L = 0.5 um lost 22% of the up current over the vp range. The PMOS diode is 8.5 um wide against 8 um in the sources, which centred up and down at vp = vcm with the earlier 64 units at trim 2'b10.
- The switches and their park twins are pfet_01v8_lvt W = 16 um and nfet_01v8 W = 4 um. The park follower has a 40 uA tail and 1 pF, enough for the 12% up/down difference at the ends of the vp range.
- en low opens a common source switch for all sources (pfet_01v8, W = 200 um) and a common sink switch (nfet_01v8, W = 40 um). The gates stay biased, so the pump is at full current within a few ns of en. Scaled copies of both switches sit in series with the reference diodes, sized for 320 uA. The follower stays on, as in cp_int.

| trim1 trim0 | Ip at tt (uA) | Over 2'b10 | Set by |
|---|---|---|---|
| 0 0 | 118.8 | 0.490 | |
| 0 1 | 155.1 | 0.639 | TRIM_HIGH |
| 1 0 | 242.5 | 1 | TRIM_LOW, and the lock, cycles, settle and model benches |
| 1 1 | 274.5 | 1.132 | |

Ip is the mean of up and down at vp = 0.9 V (cp_current, commit a69d6ff). The ratios hold within 1% at every corner and crossing below. Every code delivers more than its count of 5 uA units, 4% at 2'b11 and up to 13% at 2'b00, because the common switches drop less at the lower current while their replicas in the reference branch keep the drop of 320 uA. For the same reason up runs 5.5% above down at 2'b01 (tt). The common switches were first narrowed with the current, which broke the operating point of the whole loop deck (doc/failures/cp_prop-trim-switch-operating-point.md).

### Ip R over the corners and crossings

| Corner | Ip at 2'b01 (uA) | Ip at 2'b10 (uA) | Up over down at 2'b01 (%) | Ii with 25 uA ibias (uA) | Bias cell output (uA) | Ii on the bias cell (uA) | Filter R (kohm) | Ip R at 2'b01 / 2'b10 (V) |
|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 155.1 | 242.5 | +5.5 | 59.4 | 24.6 | 58.5 | 10.00 | 1.551 / 2.425 |
| ss_125c_1v71 | 122.3 | 191.8 | +4.8 | 58.8 | 26.5 | 62.3 | 11.97 | 1.464 / 2.296 |
| ff_m40c_1v89 | 196.8 | 307.8 | +7.5 | 60.0 | 23.9 | 57.4 | 8.36 | 1.645 / 2.573 |
| ss_m40c_1v71 | 129.6 | 201.9 | +2.2 | 58.2 | 15.1 | 35.3 | 10.98 | 1.423 / 2.217 |
| ff_125c_1v71 | 163.9 | 256.2 | +8.9 | 59.3 | 40.6 | 96.2 | 9.11 | 1.494 / 2.335 |
| ss_125c_1v71_rclow | 163.6 | 254.4 | +4.8 | 58.8 | 43.4 | 102.1 | 8.97 | 1.467 / 2.282 |
| ff_m40c_1v89_rchigh | 147.3 | 232.1 | +7.8 | 60.0 | 14.7 | 35.3 | 11.15 | 1.643 / 2.588 |

Every figure is from one cp_current and one bias_start run per corner (`signoff sim benches/blocks.toml BENCH --corner C`, and benches/crossings.toml for the crossings), commit a69d6ff, 2.4 to 3.9 CPU-seconds for each cp_current run and about 1.2 for each bias_start run. cp_current feeds each pump an ideal 25 uA, so the Ii on the bias cell is its Ii scaled by the bias cell's output at the same corner. Ip R uses the filter's own R. With the model bench's r_ohm, which adds vcm's source resistance, Ip R at 2'b01 / 2'b10 is 2.044 / 3.196 V at tt (13.18 kohm), 1.918 / 3.009 V at ss_125c_1v71 (15.69 kohm) and 2.183 / 3.414 V at ff_m40c_1v89 (11.09 kohm).

Ip R stays within -9% and +7% of its tt value over the corners and crossings at both codes, and most of that is the supply. Ii still follows the beta multiplier, from 35 to 102 uA. That moves the integral zero and costs margin (doc/loop.md, section "Loop centre"), but it hardly moves the bandwidth.

## loop_filter

R is res_high_po_1p41, L = 42.22 um, from vp to vcm. C2 is one cap_mim_m3_1 of 23.3 um square on vp and C_I is 11 cap_mim_m3_1 of 30 um square on vi. The preset gate from vi to vcm is nfet_01v8 W = 20 um beside pfet_01v8_lvt W = 40 um, because a nominal-VT PMOS does not conduct near 0.9 V. It closes while preset is high.

| Corner (cp_current) | R | C2 | C_I |
|---|---|---|---|
| tt_27c_1v80 | 10.00 kohm | 1.103 pF | 20.03 pF |
| ss_125c_1v71 | 11.97 kohm | 1.240 pF | 22.47 pF |
| ff_m40c_1v89 | 8.36 kohm | 0.974 pF | 17.71 pF |

## bias

The core is a beta multiplier with K = 4 (nfet_01v8, L = 1 um) and a 5.5 kohm res_high_po_0p69 in the source of the wide device. Over the three signoff corners its current stays within 23.6 to 26.5 uA, but only because process and temperature cancel there. The crossings below show the spread. The start-up device pulls the PMOS gate low while the NMOS gate is still low. A weak PMOS (L = 20 um, about 1 uA) holds the start-up gate high until the core's NMOS gate releases it. en low pulls the PMOS gate to vdd and the NMOS gate to vss, and turns the start-up path off.

Each output is a copy of the 25 uA PMOS unit (pfet_01v8, W = 5 um, L = 1 um, 2 in parallel). vcm is 100 uA into a 2.65 kohm res_high_po_0p69 on top of a wide NMOS diode in weak inversion, decoupled by 2.5 pF of MIM. The IR drop rises with temperature and the kit's resistor corner, while the diode's VGS falls, so vcm holds 0.88 to 0.94 V. With 100 uA in the vcm branch its source resistance is about 3 kohm, which is enough for the small filter current in lock.

## Ports

| Cell | Ports (netlist order) |
|---|---|
| cp_prop | up dn upb dnb vp ibias trim0 trim1 en vdd vss |
| cp_int | up dn upb dnb vi ibias en vdd vss |
| loop_filter | vp vi vcm preset vdd vss |
| bias | en ib_vco ib_divbuf ib_cmldiv ib_out ib_cpp ib_cpi vcm vdd vss |

The switch gates load the PFD unequally, because the up switches are PMOS. Estimated from the gate areas (8.4 fF/um2 plus overlap), up and upb each see about 70 fF from both pumps, and dn and dnb about 12 fF.

## Results

Each bench is a plain deck run by `signoff sim` at each corner, with the four cells as schematics. benches/cp_current.sp holds each output at a voltage source. benches/cp_pulse.sp runs the bias cell, both pumps and the filter from 50 ohm sources with 30 ps edges, with 0.35 pF of proportional varactor on vp and 0.7 pF on vi. Its time offset is the net cp_int charge per cycle over 20 cycles divided by the nominal Ii of 60 uA.

### Static currents (cp_current)

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| cp_int up / down at vi = 0.5 V (uA) | 57.5 / 57.6 | 56.8 / 57.0 | 57.6 / 57.7 |
| cp_int mismatch at vi = 0.5 V (%) | -0.18 | -0.34 | -0.20 |
| cp_int up / down at vi = 0.9 V (uA) | 59.4 / 59.4 | 58.7 / 58.8 | 60.0 / 60.0 |
| cp_int mismatch at vi = 0.9 V (%) | +0.02 | -0.06 | -0.03 |
| cp_int up / down at vi = 1.3 V (uA) | 59.8 / 59.7 | 59.3 / 59.0 | 60.4 / 60.4 |
| cp_int mismatch at vi = 1.3 V (%) | +0.13 | +0.41 | +0.04 |
| cp_int leakage into vi, idle / disabled (nA) | 0.000799 / 0.000801 | 0.00706 / 0.00794 | 0.00089 / 0.00089 |
| cp_prop, trim 2'b10, up / down at vp = 0.45 V (uA) | 250.4 / 230.7 | 198.7 / 182.9 | 319.1 / 289.9 |
| cp_prop, trim 2'b10, mismatch at vp = 0.45 V (%) | +8.2 | +8.3 | +9.6 |
| cp_prop, trim 2'b10, up / down at vp = 0.9 V (uA) | 245.1 / 239.9 | 193.8 / 189.8 | 312.8 / 302.9 |
| cp_prop, trim 2'b10, mismatch at vp = 0.9 V (%) | +2.2 | +2.1 | +3.2 |
| cp_prop, trim 2'b10, up / down at vp = 1.35 V (uA) | 231.2 / 241.1 | 179.5 / 190.5 | 296.6 / 305.3 |
| cp_prop, trim 2'b10, mismatch at vp = 1.35 V (%) | -4.2 | -5.9 | -2.9 |
| cp_prop code 0 up / down at vp = 0.9 V (uA) | 122.9 / 114.6 | 96.3 / 90.7 | 157.7 / 143.7 |
| cp_prop code 1 up / down at vp = 0.9 V (uA) | 159.4 / 150.8 | 125.2 / 119.3 | 204.2 / 189.5 |
| cp_prop code 2 up / down at vp = 0.9 V (uA) | 245.1 / 239.9 | 193.8 / 189.8 | 312.8 / 302.9 |
| cp_prop code 3 up / down at vp = 0.9 V (uA) | 275.8 / 273.1 | 218.5 / 216.0 | 351.4 / 345.4 |
| cp_prop leakage into vp, disabled (nA) | 2.37e-06 | 0.0224 | 9e-05 |
| both pumps, vdd current idle / disabled (uA, with 50 uA of ibias) | 565 / 234 | 490 / 216 | 661 / 256 |

Run: `signoff sim benches/blocks.toml cp_current --corner CORNER`, commit a69d6ff. The cp_prop mismatch at the ends of the vp range is the source output resistance and the down switch losing overdrive. It only shifts the vp rest level there, because the integral pump holds the loop. The leakage rows are DC currents into the held output with both switches off, the largest over vi = 0.5 to 1.3 V for cp_int and at vp = 0.9 V for cp_prop.

### Reset-overlap pulses (cp_pulse)

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| net vi charge per cycle (fC) | -0.036 | +0.062 | -0.070 |
| equivalent time offset (ps) | -0.61 | +1.04 | -1.17 |
| vp ripple (mVpp) | 4.98 | 5.60 | 6.50 |
| vp ripple at 150 MHz (mV amplitude) | 0.168 | 0.184 | 0.537 |
| vp minus vcm, average (mV) | +1.04 | +1.36 | +2.97 |
| vdd current, bias and filter / cp_prop / cp_int (uA) | 296 / 374 / 106 | 318 / 310 / 113 | 284 / 458 / 103 |
| disabled: largest vp - vcm (mV) | 4.40 | 4.49 | 4.82 |
| disabled: largest vi - vcm (mV) | 0.52 | 0.45 | 0.51 |
| disabled: vi drift over 0.22 us (mV) | +0.171 | +0.063 | +0.289 |
| CPU of the run (s) | 111 | 111 | 108 |

Run: `signoff sim signoff/spectrumpair.toml cp_pulse --corner CORNER`, commit a69d6ff, cp_prop at trim 2'b10 (242.5 uA at tt). Before the trim steps changed (cp_prop at 322 uA) the disabled deviations were 4.81 / 0.53, 4.90 / 0.54 and 5.32 / 0.52 mV at tt, ss and ff, and vp sat 2.9 to 4.2 mV below vcm at tt and ss. vp now sits 1.0 to 3.0 mV above vcm, because up runs 2 to 3% above down at this code.

The disabled case runs up at 150 MHz and down at 140 MHz, both 1 ns wide, with en low and the preset released. Its deviations are taken from 20 ns after the preset release, so the release step itself is left out. Most of the vp figure is the edge feedthrough of the up and down switches, which R and C2 filter back to vcm within each cycle.

### Charge against pulse width (pump_width)

benches/pump_width.sp drives both pumps through copies of the PFD's last stages and dummy gates from ideal 40 ps edges, with vp held at 0.9 V and vi at 0.5, 0.9 and 1.3 V. Up and down pulses of 40 to 400 ps are sent one at a time, one per reference cycle, and a 2 ns pulse of each gives the steady current. benches/pump_width.py prints each pulse's width at vdd/2, its peak and net charge, and the slope dQ/dw between neighbouring widths over the steady current.

| Figure (pump_width, tt_27c_1v80) | cp_prop 2'b10 | cp_prop 2'b01 | cp_int 0.5 V | cp_int 0.9 V | cp_int 1.3 V |
|---|---|---|---|---|---|
| steady current, up / down (uA) | 244.7 / 241.9 | 158.4 / 149.0 | 56.2 / 57.9 | 58.2 / 58.5 | 58.5 / 58.5 |
| charge of a 100 ps drive, up / down (fC) | 24.1 / 17.1 | 16.6 / 9.6 | 5.3 / 5.0 | 5.8 / 4.2 | 6.0 / 4.2 |
| largest dQ/dw over the steady current, up / down | 1.04 / 1.83 | 1.09 / 2.03 | 1.03 / 1.66 | 1.00 / 1.85 | 0.99 / 1.90 |
| dQ/dw over the steady current from 200 ps, up / down | 1.00 / 0.98 | 1.01 / 1.01 | 1.00 / 0.95 | 1.00 / 1.00 | 0.99 / 1.00 |

Run: `signoff sim benches/blocks.toml pump_width --corner tt_27c_1v80`, commit b6cc54b, 18 CPU-seconds. The 100 ps drive gives about 79 ps on up and 85 ps on dn at vdd/2, with peaks of 1.78 and 1.82 V. The down slope peaks between 60 and 100 ps of drive, where the dn pulse is still growing in height. A 40 ps drive leaves a runt of 0.38 V on up and 0.55 V on dn.

### Start-up (bias_start)

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| each output at 1 us (uA) | 24.64 | 26.51 | 23.57 |
| vcm at 1 us (V) | 0.902 | 0.937 | 0.879 |
| time to 90%, outputs / vcm (ns) | 50 / 63 | 82 / 92 | 22 / 39 |
| vdd current on, with 150 uA into the loads (uA) | 295 | 317 | 284 |
| vdd current with en low (uA) | 5.4e-05 | 0.0011 | 5.4e-05 |

Each output drives an NMOS diode (5 units of 1.5/1 um, as in the pumps) and en rises at 10 ns. Times are from the en edge.

### Crossings

The benches were also run once at the crossings that the corner list leaves out (`--at temp=...` and `--at vdd=...`).

| Run | Figure |
|---|---|
| bias_start, ss, -40 C, 1.71 V | outputs 15.2 uA, vcm 0.859 V |
| bias_start, ff, 125 C, 1.71 V | outputs 40.6 uA, vcm 0.989 V |
| cp_current, ss, -40 C, 1.71 V | cp_int mismatch -0.31, -0.12, +0.11% at 0.5, 0.9, 1.3 V |
| cp_current, ff, 125 C, 1.71 V | cp_int mismatch +1.9, +1.8, +2.0% at 0.5, 0.9, 1.3 V |
| cp_pulse, ff, 125 C, 1.71 V | offset +3.5 ps, disabled vi drift 0.64 mV in 0.22 us |
| cp_pulse, ss, -40 C, 1.71 V | offset -2.5 ps, vp ripple 0.98 mV at 150 MHz, pump currents at about 60% with the bias cell at 15 uA |

At ff and 125 C the lvt switches leak enough, with the output held for a static test, to move the static mismatch by about 2%. The pulse bench offset stays within 4 ps there.

### Run time

| Bench | Wall time a corner (single-threaded ngspice) |
|---|---|
| bias_start | 1 s |
| cp_current | 3 to 4 s |
| cp_pulse | 93 to 100 s |
| pump | 22 to 25 s a mismatch sample on average, up to 27 s where a vi point needs four or five blocks |
| spur | 62 s (ss_125c_1v71 only) |

### Device count

| Cell | MOS instances | MOS devices with mult | Resistors | MIM instances |
|---|---|---|---|---|
| bias | 20 | 65 | 2 | 1 |
| cp_prop | 45 | 173 | 8 | 3 |
| cp_int | 27 | 61 | 0 | 2 |
| loop_filter | 4 | 4 | 1 | 2 |

## Static phase error (pump bench)

benches/pump.sp holds the PFD, both pumps, the filter and the phase window, connected and loaded as in spice/synth.spice with the same wire estimates, and biased by the bias cell. REF comes from a 50 ohm source with 200 ps edges and 200 fF of pad through ref_buffer, which also clocks the tspc_div2 for clk_ctl. DIV comes from a copy of the fb output of cml_div23, the mod_out inverter (3/1.5 um) and the flop stage that drives it (1 um pull-up, two 0.84 um devices in series), and it drives the PFD and the tspc_div2 for clk_cnt. DIV is a square wave at half duty, while the divider's fb stays high for only 2 or 3 cycles of the cml_div23 output. The PFD and both tspc_div2 cells act on rising edges, and we have not simulated the difference. A voltage source holds vi, and its current is the net charge into the integral node from cp_int, the filter and the varactor estimate. vp is free on R and C2. The offset is DIV minus REF at the PFD inputs, each edge taken at vdd/2.

The deck runs one transient for each vi (0.5, 0.9 and 1.3 V) from its own operating point, with a 100 ps step limit and chgtol at 0.3 fC:

- The pumps are enabled 1.5 reference cycles in, between edges, as in CLOSE.
- At the first vi, DIV is moved after three cycles so that it arrives 10 ps after REF at the PFD inputs. The second vi starts 14 ps below the first one's zero, and the third continues the step from the first to the second at 0.75 of its size.
- Each block measures two cycles and the mean offset of their two edge pairs. Block 1 is at the guess. Block 2 steps to zero charge at an assumed slope of 3 times Ii per ps, by 4 to 20 ps.
- Blocks 1 and 2 are read while vp and vcm still settle from the enable, so they only give a slope (their secant, held within 0.5 to 6 times Ii per ps). Block 3 steps to zero at that slope from block 2, and block 4 from block 3, each by at most 20 ps.
- Block 5 takes the secant of blocks 3 and 4, at most 40 ps a step.
- Block 3 waits eight cycles. A later block waits eight cycles, or four when its step is under 4 ps.
- The search ends after block 3 once a block carries less than 0.1 fC a cycle, or lies within 1.5 ps of zero at the slope to the previous settled block (for block 3, the farther of blocks 1 and 2). A charge or edge measure that fails ends the run with an error.
- benches/pump_offset.py takes the zero-charge offset from the last block. The slope is taken to the block of least charge among blocks 3 onwards at least 1 ps away, else among blocks 1 and 2 at least 3 ps away, or fitted to all blocks if that slope is not positive. It prints the signed offset at each vi, the step from the last block to zero (extrapolated), the worst magnitude as phase_error_ps and ngspice's elapsed time as run_s. It refuses a step of more than 5 ps, so a search that did not converge fails the run.

Four properties of the path set this procedure:

- Alternate reference cycles differ by about 4 ps in offset and 1 fC in charge, because clk_ctl toggles on every other REF edge. Every block therefore holds an even number of cycles.
- Near zero offset the net charge changes by 1 to 7 times Ii per picosecond of DIV lag, depending on the sample and vi (the charge_slope figures of commit 38223cc, 0.96 to 6.88), and by about 1.6 times Ii beyond 50 ps (tt_27c_1v80, one sample). About 1.3 of that is the PFD, whose UP minus DN grows faster than the offset within 40 ps (doc/frontend.md). At tt cp_int delivers about 2.2 times Ii per picosecond of UP minus DN width near zero, because the overlap of each switch with its park twin changes with the edge timing. In some samples the curve flattens near zero, so the search steps along it until one block lands close instead of fitting a line over wide offsets. The loop sees this gain for small phase errors: near lock the integral path is up to seven times stronger than the static Ii, and at least about as strong.
- The REF path delay at the PFD input falls by about 7 ps between the third and the twentieth cycle after the operating point, as the coupling capacitor of ref_buffer settles (282.7 ps at cycle 3, 277.8 and 275.8 ps on alternate cycles from cycle 20, tt_27c_1v80). The deck therefore measures each block's offset from the edges, and steps in measured offset.
- The net charge of cp_prop at the offset moves vp and vcm with a time constant near 50 ns, and the cp_int charge follows vp by about 0.07 ps per mV through the switch lines that both pumps share. From the operating point vp takes about 20 cycles to settle, and in that time the zero-charge offset seen by a block rises by up to 2.6 ps. The third block therefore starts at cycle 17, eight cycles after the second (doc/failures/pump-block-history.md).

### Run time of the search

One sample of the deck before this work took 70 to 136 CPU-seconds, which the bench's cap in signoff/ cannot carry 16 times at three corners. Most of it was the 10 ps step limit, which kept about 700 time points in every cycle, and the fourth and fifth blocks, which most vi points needed because the early blocks see a zero up to 2.6 ps lower than the settled one. The table gives each change on tt_27c_1v80 mismatch sample 1 (seed 1), with the deck of the row above changed in one setting. The first six rows run the previous search, the next four the search of commit bd08104, and the last two the present one. CPU is /usr/bin/time user time of a single ngspice run, with three to five other simulations on the 8-core machine.

| Deck | 0.5 V (ps) | 0.9 V (ps) | 1.3 V (ps) | Blocks | CPU (s) |
|---|---|---|---|---|---|
| previous deck, 10 ps step (commit 1b7bc9a) | 17.00 | 2.93 | -7.90 | 4, 4, 5 | 86 |
| previous search, 5 ps step, trtol 1, chgtol 0.1 fC (reference) | 17.04 | 2.79 | -8.04 | 4, 4, 5 | 166 |
| previous search, 20 ps step | 16.48 | 2.74 | -8.41 | 3, 5, 5 | 51 |
| previous search, 40 ps step | 15.50 | 2.81 | -10.60 | 5, 5, 3 | 33 |
| previous search, 40 ps step, chgtol 0.1 fC | 17.10 | 2.72 | -8.02 | 4, 4, 5 | 46 |
| previous search, 100 ps step, trtol 1 | 17.15 | 3.34 | -7.69 | 4, 5, 5 | 36 |
| present search, 100 ps step, chgtol 0.1 fC, stop within 0.5 ps | 17.00 | 2.72 | -8.13 | 4, 3, 3 | 33 to 39 |
| the same, stop within 1 ps | 17.00 | 2.69 | -8.03 | 3, 3, 3 | 28 |
| the same, chgtol 0.3 fC (commit 7703b60) | 17.16 | 2.68 | -8.10 | 3, 3, 3 | 24 to 26 |
| the same, four warm-up cycles and a six-cycle wait | 17.48 | 2.60 | -8.27 | 4, 3, 4 | 31 |
| blocks 1 and 2 for the slope only, four-cycle wait after steps under 4 ps (commit 38223cc) | 17.16 | 2.87 | -7.80 | 3, 3, 3 | 21 |
| the same, 200 ps step | 17.18 | 2.59 | -7.98 | 5, 3, 3 | 24 |

With the default chgtol of 10 fC the time step grows past the sub-fC charge of a block, and at a 40 ps step limit the block charges jump by about 1 fC. A tighter trtol gave no better figure for its cost, the KLU solver gave no speed, and a shorter warm-up or wait cost both blocks and accuracy, so the warm-up and the eight-cycle wait of block 3 stay. The 50-cycle runs at one fixed offset below (vi = 0.5 V, sample 1, DIV stepped by -10 ps at cycle 25) give the zero from the last four cycles before and after the step.

| Fixed-offset run | Zero-charge offset (ps) | CPU (s) |
|---|---|---|
| 5 ps step, trtol 1, chgtol 0.1 fC | 16.78 | 87 |
| 10 ps step (previous numerics) | 16.72 | 50 |
| 100 ps step, chgtol 0.1 fC | 16.81 | 19 |
| 100 ps step, chgtol 1 fC | 16.92 | 16 |

After the 10 ps step the charge of a two-cycle block came within 0.19 ps of its settled value after four cycles and within 0.04 ps after eight (40 ps step limit, trtol 1). That is why a step under 4 ps after block 3 waits only four cycles, which by those figures leaves under 0.1 ps. On tt sample 2 the deck of commit bd08104 gives 11.99, -3.99 and -17.87 ps against 11.83, -4.33 and -18.19 ps from the previous deck, and 27 CPU-seconds against 86. Commit 38223cc gives 11.99, -4.31 and -17.98 ps in 24 s. A 200 ps step limit saved nothing and moved the early blocks. Saving only the four vectors that the deck reads gave the same figures on ff_m40c_1v89 sample 16 in the same CPU time (26.6 against 26.8 s). We take the search to be accurate to about 0.4 ps.

### Results (16 mismatch samples)

| Figure (pump, 16 mismatch samples, commit 38223cc) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| samples measured | 16 | 16 | 16 |
| phase_error_ps, worst sample | 30.84 (sample 9) | 29.63 (sample 9) | 31.90 (sample 9) |
| mean and standard deviation of phase_error_ps | 17.01, 5.18 | 17.65, 4.50 | 18.22, 5.56 |
| offset at vi = 0.5 V, range (ps) | 9.67 to 30.84 | 10.85 to 29.63 | 7.66 to 31.90 |
| offset at vi = 0.9 V, range (ps) | -4.31 to 9.53 | -1.80 to 14.21 | -6.79 to 3.75 |
| offset at vi = 1.3 V, range (ps) | -17.98 to -0.92 | -13.21 to 4.93 | -21.16 to -6.29 |
| offset of sample 13 at 0.5, 0.9 and 1.3 V (ps) | 27.26, 4.37, -6.47 | 24.32, 9.17, -1.40 | 29.69, 0.52, -10.73 |
| largest step from the last block to zero (ps) | 1.28 | 1.93 | 1.26 |
| vi points that needed 4 or 5 blocks, of 48 | 5 (none 5) | 17 (2 with 5) | 2 (none 5) |
| CPU a sample, mean (s) | 22.4 | 23.1 | 24.5 |
| run_s, largest (s) | 27.1 (sample 9) | 26.2 (sample 5) | 27.1 (sample 16) |

Run: `signoff sim signoff/spectrumpair.toml pump --corner CORNER --samples 16 -j 1 --out build/sim/pump16.CORNER` under /usr/bin/time, schematic, tt and ss side by side and then ff, with one to three other simulations on the machine. The mean CPU is the user time of the whole command over 16 samples, and run_s is each sample's elapsed ngspice time. Every sample at every corner meets the 40 ps of static_phase_error, and every sample takes under 30 CPU-seconds. Commit 181123c only removes a branch of the deck that no sample reaches, and gives the same figures for tt sample 13.

Sample 13 no longer stops short of zero. At tt and vi = 0.5 V its blocks 1 and 2 read -0.48 fC a cycle at 19.2 ps and +0.02 fC at 24.7 ps, block 3 reads -0.23 fC at 25.6 ps, and block 4, one step at the early slope away, reads +0.14 fC at 28.3 ps. Fixed-offset runs at tt (a copy of the deck that holds DIV at one offset for 50 cycles, read over the last 20, 18 to 19 CPU-seconds each) give the settled charge of that point as -0.36, +0.12, +0.93 and +1.65 fC a cycle at 25.2, 28.2, 34.3 and 40.3 ps, so the zero lies at about 27.45 ps, against 27.26 ps from the search.

Against commit bd08104 the figures agree within 0.5 ps at tt and ff, except ff sample 13 at vi = 0.5 V (29.69 against 31.58 ps, where bd08104 needed five blocks). At ss they move by up to 2.4 ps. There bd08104 took its slope from a block read before vp settled and extrapolated up to 4 ps. In ss sample 8 at vi = 0.9 V, for example, its blocks 4 and 5 read -0.008 fC at 5.55 ps and +0.062 fC at 5.86 ps, which puts the zero near 5.6 ps, yet it gave 3.43 ps. The present search gives 5.82 ps there.

## Reference spur (spur bench)

benches/spur.sp is the PFD and pump path of the pump bench with vp and vi free on the loop filter and a 0 V source in series with the cp_int output to carry its current. No oscillator runs in it. The oscillator gains come from the model that the model bench fits at ss_125c_1v71, which `make model-fit` copies to model/params_ss.txt. The deck runs the high mode (N = 32) and then the low mode (N = 16), each from its own operating point.

- Lock point. The code is the one that the band search settles on, the code whose fitted curve at vi = vcm lies nearest N times 150 MHz. vi starts where that code's curve reaches N times 150 MHz. Kvp is the mode's fitted value, and Kvi is the slope of the curve's segment at that vi. benches/spur_measure.py computes them with the noise budget's lock point and writes vi and the trims into benches/spur_lock_ss.inc (`--write-lock`, run by make model-fit), which the deck includes. This nearest-curve code is not the controller's search rule; both give code 0 in both modes at ss_125c_1v71 (lock and cycles benches in the check run of 491f0c2).
- Trim. cp_prop runs at the controller's trim of the mode (TRIM_HIGH, 2'b01, and TRIM_LOW, 2'b10), read from the RTL.
- Lock. DIV is aligned 10 ps after REF at the PFD inputs after three cycles. Blocks 1 and 2 (two cycles each, at cycles 6 and 9) give the slope of the cp_int charge against the offset, block 3 (four cycles from cycle 19) takes their secant step, and block 4 steps once more at the same slope, because the zero-charge offset still moves by about 1 ps while vp and vcm settle from the enable. DIV last moves at cycle 22.25, and the ripple window is block 4 itself, eight cycles later (cycles 30.25 to 34.25).
- Ripple. vp and vi are fitted over the window with an offset, a slope and the harmonics of 75 MHz. The half-rate terms keep the alternation of clk_ctl out of the 150 MHz amplitudes Vp1 and Vi1, and the slope keeps the drift out. The spur is 20 log10(|Kvp Vp1 + Kvi Vi1| / (2 f_ref)).

The post script refuses a parameter file whose first line names another corner than the run's, and fails on a missing or garbled file, a missing value or a missing waveform. It also fails if the deck ran at another vi or trim than the file and the RTL give, or if vi moves by more than 0.03 mV over the window. That bound is 0.18 fC a cycle into C_I, about 0.9 ps from the zero-charge offset at the cp_int slope near lock.

| Figure (spur, ss_125c_1v71) | High mode | Low mode |
|---|---|---|
| code | 0 | 0 |
| cp_prop trim | 2'b01 | 2'b10 |
| Kvp (MHz/V) | 212.5 | 71.3 |
| Kvi, local (MHz/V) | 365.0 | 130.1 |
| vi at lock (V) | 0.8503 | 0.8971 |
| offset at the PFD inputs (ps) | 6.20 | 5.68 |
| cp_int charge left over the window (fC a cycle) | 0.010 | 0.062 |
| vi drift over the window (mV) | 0.0015 | 0.0105 |
| Vp1 (mV) | 0.552 | 0.102 |
| Vi1 (mV) | 0.0003 | 0.0009 |
| reference spur (dBc) | -68.2 | -92.4 |
| spur at 75 MHz offset (dBc, no row) | -60.3 | -66.4 |

| Run | Commit | Corner | CPU |
|---|---|---|---|
| `signoff sim signoff/spectrumpair.toml spur --corner ss_125c_1v71` | 89dcdc8 | ss_125c_1v71 | 1.06 min (ngspice 61.3 s) |
| `signoff sim signoff/spectrumpair.toml model --corner ss_125c_1v71 --out build/model/ss_125c_1v71`, which wrote model/params_ss.txt | d9bfc9f | ss_125c_1v71 | 7.0 min |

Both runs are on the schematic with no mismatch. Only the ss leg of `make model-fit` was run, so model/params_tt.txt and the plots were not refitted. Both rows are met, by 28 dB in the high mode.

Vp1 sets the spur, and the vi path adds under 2% of the deviation in either mode. Vp1 comes from the net charge of cp_prop at the offset where cp_int balances, because the two pumps balance at different offsets. It is therefore sensitive to how close the search gets. The three-block search of commit 565550e (same bench and corner, 0.77 CPU-minutes) stopped 1.2 to 1.3 ps short, with 0.26 and 0.33 fC a cycle left, and gave Vp1 of 0.649 and 0.054 mV (-66.7 and -96.6 dBc). At the 0.05 and 0.31 ps that the present search leaves, the high-mode figure holds within about 0.1 dB and the low-mode one within a few dB. In the low mode cp_prop nearly balances at the cp_int zero, which is why its figure is so low.

Kvp is the settled gain of the model bench's vp steps. At 150 MHz the varactor gates follow vp only through their coupling capacitors, which the earlier work on this bench put at about a fifth less gain. We did not measure the gain at 150 MHz, so the figures lean high by up to about 2 dB.

The front-end repair planned for step 4a, a reset delay in the PFD, is not in the schematic. It was backed out after three recorded attempts, because the pump mismatch then took the static phase error past 40 ps (failure note "frontend: PFD and pumps deliver three times their current near lock"). The spur is therefore measured on the present front end, and there is no figure for the repaired one. The bench must be rerun when the reset delay goes in, because a longer overlap changes the pulses that both pumps deliver in lock.

## Schematics

The schematics are drawn as circuit diagrams (review finding F8): signal path left to right, vdd at the top and vss at the bottom, wires inside each cell, and labels only for ports, bulk ties and the few nets that would cross the drawing. Nets that a bench, script or note names keep their names. We compared each redrawn netlist with the one of commit c38faf6, before the redraw, by netgen (`scripts/schematic_compare.sh CELL c38faf6`, run at commit d6921ea): the same devices, sizes, connections and port order.

| Cell | Devices | netgen against c38faf6 |
|---|---|---|
| cp_int | 29 | circuits match uniquely, no property errors |
| cp_prop | 56 | circuits match uniquely, no property errors |
| loop_filter | 7 | circuits match uniquely, no property errors |
| bias | 23 | circuits match uniquely, no property errors |

## Open points

- The tspc_div2 that makes clk_ctl toggles on every other REF edge, so alternate reference cycles differ by about 1.7 fC of cp_int charge in lock (+0.84 and -0.82 fC, spur bench, ss_125c_1v71, high mode). That puts 0.64 mV (high) and 0.97 mV (low) of 75 MHz ripple on vp, more than Vp1, and sidebands 75 MHz from the carrier at -60.3 and -66.4 dBc. They stand above the reference spur, but no row covers them.
- The beta multiplier current is flat over the three signoff corners only because process and temperature cancel there. At the crossings it runs from 14.7 uA (ff, -40 C, 1.89 V, R and C high) to 43.4 uA (ss, 125 C, 1.71 V, R and C low). cp_prop no longer follows it, but Ii does (35 to 102 uA), and with it the integral zero. Relative to tt, Ii / (Ip R C_I) runs from 0.59 (ss_m40c_1v71) to 2.10 (ss_125c_1v71_rclow) over the corners and crossings, though only 1.00 to 1.05 at the signoff corners. A cp_int reference of the cp_prop kind would make it follow 1/RC instead, about 0.75 to 1.35 everywhere. It was not built.
- vcm has a source resistance of about 3 kohm. When the preset closes onto a discharged C_I, vi settles with a time constant of about 120 ns at ss_125c_1v71, so by that time constant a preset from 0 V leaves about 15 mV after the 0.5 us PRESET state.
- With en low the replica loop and both followers stay biased (167 uA for both pumps with their ibias, against 579 uA running). The cells draw no current only when the bias cell is off.
- With en low and the preset open, up and down pulses still move vi by about 0.8 mV/us at tt, through the follower offset and the switch-node capacitance. The sequencer holds the preset closed whenever the pumps are off, so this case does not arise in operation.
- The switch gates are estimated at about 70 fF on up and upb, and 12 fF on dn and dnb, for both pumps together. The PFD must drive that with matched edges.
- The static phase error row is met at all three corners, but with at most 8 ps of its 40 ps to spare (31.90 ps, ff_m40c_1v89 sample 9). The error is mostly systematic and largest at low vi, and mismatch adds 6 to 12 ps (one standard deviation). The PFD's four output stages are sized alike, but up and upb carry about 70 fF of PMOS switch gates and dn and dnb about 12 fF. At the zero-charge offset (ss_125c_1v71, vi = 0.5 V, no mismatch) up is high for 120.6 ps and dn for 118.1 ps at vdd/2, but upb is low for 174.0 ps and dnb for 102.8 ps. The up switch and its park twin in cp_int are then both on for about 50 ps a cycle, against about 15 ps on the down side, so DIV must lag REF by about 30 ps before cp_int delivers no net charge. Sizing the up and upb stages for their load, or loading dn and dnb to match, should remove most of it. These figures come from a copy of the pump deck with mismatch off, the first vi point only and the cp_prop netlist that preceded its own reference node, which gives 32.5 ps. With REF also driven by a copy of the DIV driver it gives 29.2 ps, so the different REF and DIV edges account for about 3 ps.
- Near lock both paths deliver about 3.3 times their DC current per picosecond of phase error (transfer runs of the whole front end, 3.14 to 3.33 over the three corners, both trims of cp_prop and cp_int). A loop model fitted to the static currents misses that, and it moves the zero and the phase margin. Most of it is the PFD, whose pulses are runts near lock. A reset delay in the PFD brings the slope to 1.11 to 1.22 times the DC current, but the static phase error then exceeds 40 ps in some samples (45.1 ps at tt sample 2 with a 190 ps overlap, 41.35 ps at ff sample 6 with 157 ps), because the excess slope had been dividing the mismatch charge by about three. The pump mismatch must come down before the delay can go in. The failure note on the PFD and pumps delivering three times their current near lock gives the runs.
