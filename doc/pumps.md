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

- The reference is 25 uA into an NMOS diode (5 units), mirrored to a PMOS diode (pfet_01v8_lvt, L = 1 um). The sources and sinks are split 240 + 40 + 80 uA. trim0 and trim1 switch the gates of the 40 and 80 uA segments between the bias line and the off rail.
- The sources use L = 1 um because L = 0.5 um lost 22% of the up current over the vp range. The PMOS diode is 8.5 um wide against 8 um in the sources, which centres up and down at vp = vcm.
- The switches and their park twins are pfet_01v8_lvt W = 16 um and nfet_01v8 W = 4 um. The park follower has a 40 uA tail and 1 pF, enough for the 12% up/down difference at the ends of the vp range.
- en low opens a common source switch for all sources (pfet_01v8, W = 200 um) and a common sink switch (nfet_01v8, W = 40 um). The gates stay biased, so the pump is at full current within a few ns of en. Scaled copies of both switches sit in series with the reference diodes. The follower stays on, as in cp_int.

| trim1 trim0 | Ip, tt (cp_current, up at vp = 0.9 V) |
|---|---|
| 0 0 | 243 uA |
| 0 1 | 280 uA |
| 1 0 | 317 uA (nominal) |
| 1 1 | 352 uA |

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
| cp_int up / down at vi = 0.5 V (uA) | 57.5 / 57.6 | 56.9 / 57.0 | 57.6 / 57.7 |
| cp_int mismatch at vi = 0.5 V (%) | -0.15 | -0.31 | -0.17 |
| cp_int up / down at vi = 0.9 V (uA) | 59.5 / 59.4 | 58.8 / 58.8 | 60.0 / 60.0 |
| cp_int mismatch at vi = 0.9 V (%) | +0.07 | -0.02 | +0.02 |
| cp_int up / down at vi = 1.3 V (uA) | 59.8 / 59.7 | 59.3 / 59.0 | 60.4 / 60.4 |
| cp_int mismatch at vi = 1.3 V (%) | +0.18 | +0.47 | +0.09 |
| cp_int leakage into vi, idle / disabled (nA) | 0.000799 / 0.000801 | 0.00706 / 0.00794 | 0.00089 / 0.00089 |
| cp_prop up / down at vp = 0.45 V (uA) | 323.7 / 306.5 | 320.0 / 302.8 | 332.9 / 308.1 |
| cp_prop mismatch at vp = 0.45 V (%) | +5.4 | +5.5 | +7.8 |
| cp_prop up / down at vp = 0.9 V (uA) | 316.5 / 318.6 | 312.6 / 315.9 | 325.0 / 322.0 |
| cp_prop mismatch at vp = 0.9 V (%) | -0.7 | -1.1 | +0.9 |
| cp_prop up / down at vp = 1.35 V (uA) | 296.9 / 320.2 | 282.8 / 317.3 | 305.3 / 324.6 |
| cp_prop mismatch at vp = 1.35 V (%) | -7.6 | -11.5 | -6.1 |
| cp_prop code 0 up / down at vp = 0.9 V (uA) | 243.4 / 245.4 | 240.5 / 244.3 | 249.8 / 246.4 |
| cp_prop code 1 up / down at vp = 0.9 V (uA) | 280.4 / 282.5 | 277.0 / 280.7 | 287.9 / 284.6 |
| cp_prop code 2 up / down at vp = 0.9 V (uA) | 316.5 / 318.6 | 312.6 / 315.9 | 325.0 / 322.0 |
| cp_prop code 3 up / down at vp = 0.9 V (uA) | 351.8 / 353.9 | 347.3 / 350.1 | 361.4 / 358.7 |
| cp_prop leakage into vp, disabled (nA) | 2.37e-06 | 0.0224 | 9e-05 |
| both pumps, vdd current idle / disabled (uA, with 50 uA of ibias) | 579 / 167 | 575 / 167 | 584 / 166 |

The cp_prop mismatch at the ends of the vp range is the source output resistance and the down switch losing overdrive. It only shifts the vp rest level there, because the integral pump holds the loop. The leakage rows are DC currents into the held output with both switches off, the largest over vi = 0.5 to 1.3 V for cp_int and at vp = 0.9 V for cp_prop.

### Reset-overlap pulses (cp_pulse)

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| net vi charge per cycle (fC) | -0.033 | +0.054 | -0.069 |
| equivalent time offset (ps) | -0.56 | +0.90 | -1.15 |
| vp ripple (mVpp) | 5.90 | 7.34 | 5.14 |
| vp ripple at 150 MHz (mV amplitude) | 0.401 | 0.460 | 0.086 |
| vp minus vcm, average (mV) | -2.85 | -4.19 | +0.07 |
| vdd current, bias and filter / cp_prop / cp_int (uA) | 296 / 380 / 106 | 318 / 406 / 113 | 284 / 367 / 103 |
| disabled: largest vp - vcm (mV) | 4.81 | 4.90 | 5.32 |
| disabled: largest vi - vcm (mV) | 0.53 | 0.54 | 0.52 |
| disabled: vi drift over 0.22 us (mV) | +0.171 | +0.077 | +0.289 |

The disabled case runs up at 150 MHz and down at 140 MHz, both 1 ns wide, with en low and the preset released. Its deviations are taken from 20 ns after the preset release, so the release step itself is left out. Most of the vp figure is the edge feedthrough of the up and down switches, which R and C2 filter back to vcm within each cycle.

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

### Device count

| Cell | MOS instances | MOS devices with mult | Resistors | MIM instances |
|---|---|---|---|---|
| bias | 20 | 65 | 2 | 1 |
| cp_prop | 36 | 194 | 0 | 1 |
| cp_int | 27 | 61 | 0 | 2 |
| loop_filter | 4 | 4 | 1 | 2 |

## Open points

- The beta multiplier current is flat over the three signoff corners only because process and temperature cancel there. At the crossings it runs from 15.2 uA (ss, -40 C) to 40.6 uA (ff, 125 C, 1.71 V), and every pump current and the loop bandwidth scale with it. A CTAT term (a VGS over a resistor added to the core current) or a trim is needed before the loop rows can hold at the crossings.
- vcm has a source resistance of about 3 kohm. When the preset closes onto a discharged C_I, vi settles with a time constant of about 120 ns at ss_125c_1v71, so by that time constant a preset from 0 V leaves about 15 mV after the 0.5 us PRESET state.
- With en low the replica loop and both followers stay biased (167 uA for both pumps with their ibias, against 579 uA running). The cells draw no current only when the bias cell is off.
- With en low and the preset open, up and down pulses still move vi by about 0.8 mV/us at tt, through the follower offset and the switch-node capacitance. The sequencer holds the preset closed whenever the pumps are off, so this case does not arise in operation.
- The switch gates are estimated at about 70 fF on up and upb, and 12 fF on dn and dnb, for both pumps together. The PFD must drive that with matched edges.
- No mismatch samples were run. The static phase error row needs the pump bench with 16 samples at ss_125c_1v71.
