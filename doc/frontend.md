# Reference buffer, PFD, phase window and output buffer

The reference reaches the chip through a 50 ohm source and 200 fF of pad and wire. We AC couple it into a self-biased inverter, square it with a second inverter and feed the PFD and the clock divider for clk_ctl. The PFD is a pair of single-clock dynamic flip-flops with a shared NOR reset. The phase window integrates the time in which exactly one of UP and DN is high on an RC ramp, so the reset overlap never counts. The CML output buffer copies tank A into the mixer load.

All figures below are from the schematics (junction areas from the symbol formulas, wire estimates in the benches), run with `signoff sim benches/blocks.toml BENCH --corner CORNER`.

## Ports

| Cell | Ports, in netlist order |
|---|---|
| ref_buffer | in out vdd vss |
| pfd | ref div up dn upb dnb vdd vss |
| phase_window | up dn clk out_of_window vdd vss |
| cml_out | in_p in_n lo_p lo_n ibias vdd vss |

## ref_buffer

A 0.5 pF MIM capacitor couples the pad into a small inverter (nfet 0.5/0.3, pfet 1.0/0.3) whose input is tied to its output by a 50 kohm res_high_po_0p35. The 25 ns time constant holds the droop of the coupled node to about 0.2 V over a half period. Because the bias settles to the mean of the inverter output, the duty cycle follows the reference and not the trip point of the inverter. A second inverter (2/4) drives the PFD and the tspc_div2 clock input.

The coupling capacitor needs several time constants to settle from the operating point. The bench therefore starts the reference source at mid-supply. In the loop the reference runs long before lock, so this only affects benches.

With the reference stopped the first inverter sits at its trip point. An operating-point run at tt_27c_1v80 gives 30 uA from the supply in that state.

## pfd

Each half holds a dynamic node (hold_ref, hold_div) that falls on the rising input edge once the arm node is high. The arm node is charged while the input is low and reset is low, and it is discharged by reset. The reset is a NOR of the two hold nodes, so the loop from the later input edge to the end of both pulses is three stages long. That sets the reset overlap with no extra delay cells.

Each hold node drives two matched buffers. The true output (up, dn) goes through three inverters. The complement (upb, dnb) goes through two inverters and an always-on transmission gate that stands in for the middle inverter. The last stages of the two paths are sized against each other, so both edges line up within 17 ps at the three corners and within 19 ps at the crossings.

The up switches of both pumps are PMOS, so up and upb see about 70 fF of gate against about 12 fF on dn and dnb. A dummy pfet_01v8_lvt gate (W = 6 um, L = 0.35 um, source, drain and body at vdd) on each of dn and dnb slows those edges toward the up edges. Its width was chosen in the pump bench, where it centres the zero-charge offset over vi. Upsizing the up stages instead made the offset worse, as the failure note on the PFD output load balance records.

| Zero-charge offset, DIV minus REF, ps (pump, no mismatch) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| vi = 0.5, 0.9, 1.3 V, without the dummy gates | 27.6, 15.3, 5.4 | 32.2, 20.0, 11.0 | 39.6, 26.2, 16.2 |
| vi = 0.5, 0.9, 1.3 V, with the dummy gates | 15.6, 1.4, -9.8 | 17.7, 5.6, -4.2 | 12.6, -2.4, -13.7 |

Run: the pump bench at each corner with `--samples 0`, schematic, from a scratch configuration that differs from signoff/spectrumpair.toml only in the cell netlists. The Results table below predates the dummy gates. With them fe_pfd gives the following (commit 037ab8f, 28 to 30 CPU-seconds a corner).

| Figure (fe_pfd, with the dummy gates) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| reset overlap, ps | 90.3 | 113.0 | 68.9 |
| UP-DN at offset +2.6, +1.8, +3.1 ps, ps | 25.7 | 15.5 | 30.5 |
| up/upb and dn/dnb edge skew, worst, ps | 11.7 | 10.5 | 14.9 |
| window raised at offset 0, +40, -40 ps | no, no, no | no, no, no | no, no, no |
| window raised at offset +100, -100 ps | no, no | no, no | yes, no |
| window raised at offset +250, -250 ps | yes, yes | yes, yes | yes, yes |
| pfd supply, uA | 79.0 | 77.6 | 80.1 |

## phase_window

Two series NMOS pairs discharge a 20 fF MIM ramp, one pair while up is high and dn is low and the other while dn is high and up is low. Each pair reaches the ramp through its own res_high_po_0p35, R1 (L = 7.3 um, about 7.7 kohm) for UP alone and R2 (L = 9.25 um, about 9.7 kohm) for DN alone. Weak PMOS stacks restore the ramp whenever up equals dn. The reset overlap therefore leaves the ramp alone, and only the phase error discharges it. An inverter on the ramp sets a NOR latch, which drives out_of_window.

The slow restore keeps the ramp below the threshold for a few hundred picoseconds after the pulse ends. Without it the set pulse was a runt and the latch never set.

A TSPC flip-flop samples out_of_window on every rising edge of clk. On the following falling edge of clk a short pulse (three inverter delays) clears the latch, but only if the flip-flop saw it high. out_of_window therefore rises within the offending reference cycle, stays high through at least one rising edge of clk, and falls 260 to 430 ps after the first falling edge of clk that follows such a rising edge. The controller has half a clk period of hold margin. An out-of-window pulse that arrives during the clear pulse itself can be lost, and a phase error that persists sets the latch again one reference cycle later.

### Centring

The window is judged by its two trip offsets at the PFD pins, DIV late (UP alone) and DIV early (DN alone), which the model bench reads with the PFD and both pumps as load (note "Model", section "Lock window"). The first cell tripped at 133.6 ps late and 91.4 ps early at tt_27c_1v80 and at 176.6 and 108.4 ps at ss_125c_1v71. Two causes were found, and each has its own fix.

- Each restore pair was one stack of two PMOS, gated by up and dn (or up_n and dn_n) in a fixed order. During a pulse of one sign the stack's middle node stays joined to the ramp through the lower device and feeds it charge, and during a pulse of the other sign it is cut off. With ideal and equal pulses (60 ps edges, 85 ps overlap) the cell alone tripped at about 135 ps late and 115 ps early at tt. Each stack now has a mirror with the gates in the other order (MPRLb and MPRL2b, MPRHb and MPRH2b), all four devices of a kind at L = 1.0 um, so the pair restores about as fast as the single stack at L = 0.5 um did. The same ideal pulses then trip at 140 ps on both sides.
- In its real loads the PFD's DN output reaches the window sooner after DIV than UP does after REF (about 190 against 205 ps at tt, 240 against 262 ps at ss, at vdd/2), so a DN-only pulse is 10 to 25 ps wider than an UP-only pulse at the same offset. R2 is about 27% longer than R1 to make up for it, and the two together set the centre.

The ideal-pulse figures are from a development deck that was not kept. The trips below are the model bench's.

| Trip offset at the PFD pins, model bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| first cell, DIV late / early (ps) | 133.6 / 91.4 | 176.6 / 108.4 | 90.2 / 74.8 |
| first cell, asymmetry (%) | 37.5 | 47.9 | 18.7 |
| recentred, DIV late / early (ps) | 113.0 / 108.3 | 126.0 / 110.3 | 80.9 / 80.4 |
| recentred, asymmetry (%) | 4.2 | 13.2 | 0.6 |
| recentred, mean of the two (ps) | 110.6 | 118.1 | 80.6 |

The first cell's trips are from the model bench at commit 8f56373 (tt, ss) and 4c6b013 (ff), whose four-step bisection read each side to 15 ps. The recentred ones are from the model bench at commit 31e715f, six steps and 3.75 ps, where the asymmetry is the project row window_balance (at most 20%). The asymmetry is 100 |late - early| over the mean of the two.

The fe_pfd block bench (15 fF of pump gates on each PFD output in place of the pumps) gives the following for the recentred cell at commit 31e715f, 25 to 30 CPU-seconds a corner. With these loads UP is 16 to 30 ps wider than DN at zero offset, so its cases sit that much toward the late side of the model bench's trips, and the nominal 100 ps cases reach the pins at about +110 and -90 ps.

| Figure (fe_pfd, recentred window) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| reset overlap, ps | 87.8 | 109.5 | 66.9 |
| window raised at offset 0, +40, -40 ps | no, no, no | yes (start-up, below), no, no | no, no, no |
| window raised at offset +100, -100 ps | yes, no | no, no | yes, no |
| window raised at offset +150, +200 ps | yes, yes | yes, yes | yes, yes |
| window raised at offset +250, -250 ps | yes, yes | yes, yes | yes, yes |
| phase_window supply, uA | 11.0 | 11.0 | 11.3 |

The "yes" at zero offset at ss_125c_1v71 is the latch's start-up state, not a trip. The operating point leaves the latch set and the ramp at 0 V. The restore stacks charge the ramp at about 0.17 V/ns at ss, so at the first falling edge of clk (8 ns) it is still below the threshold and the latch sets again, and the flag is first cleared at 21.7 ns, inside the reading of the zero case (from 14.1 ns). The first cell restored a little faster and cleared at 8 ns. In the zero-offset cycles that follow the ramp falls only to 1.11 V at ss (1.21 V with the first cell), well above the trip. In the loop the flag is only read in TRACK, microseconds after the window is powered.

The mean of the two trips stays near the 112.5 ps that the first cell had at tt. It still follows the kit's resistor and capacitor corners, so it is wider at ss and narrower at ff. The mirrored stacks add one PMOS gate (0.42 by 1.0 um) to each of up, dn, up_n and dn_n, and the longer restore devices double the gate area of the first ones, about 5 fF more on each of up and dn against the roughly 80 fF of pump gates there. Through the PFD's runt pulses near lock that load moved the static error of the model bench's transfer runs by 1.4 to 2.3 ps and their charge slopes by 4 to 8% (note "Model", section "Charge transfer runs"). On the recentred cell at commit a7895ef the pump bench at ss_125c_1v71 gives a static phase error of at most 22.4 ps over its 16 samples (limit 40 ps), the spur bench at ss_125c_1v71 gives -68.0 and -99.7 dBc, and the settle bench at tt_27c_1v80 settles to 15.4 and 8.8 ps with model agreement of 6.4 and 6.8% (its small-step rows stay pending at 25.8 and 29.5%). The lock bench at tt_27c_1v80 (band code 1, cp_prop at 2'b01) settles to 12.53 ps with 82.4% of the vi offset returned. The pump bench at tt and ff, the settle and spur benches at the other corners, the lock bench at ss and ff, and the cycles bench have not been run on it.

In the transistor decks (lock and cycles through spice/synth.spice, settle, pump, spur, and the model bench's PFD and transfer decks) out_of_window ends in a 5 fF load that stands for the controller's input, and no transistor row reads it. The trip points reach the project only through the model bench's window edges, which the model's window and lock logic use, and the window_balance row.

## cml_out

An nfet_01v8_lvt pair (32/0.15, 8 fingers) switches a tail of 160 unit nfet_01v8 (4/0.3) that mirrors the 25 uA ibias input. Each load is two res_high_po_5p73 (L = 4.5 um) in parallel, about 165 ohm. The lvt pair leaves the tail node at 0.18 to 0.29 V over the corners with the 1.0 V tank common mode, and the swing still reaches 0.89 Vppd at 0.85 V. At 4.83 GHz the output pole of about 5 GHz shapes the swing into a near sine.

## Results

The PFD and window figures come from benches/fe_pfd.sp. That bench trims the feedback edge so that the offset is zero at the PFD pins, and then runs 39 reference cycles. It prints the offset it actually reached at the pins, because the reference buffer delay still drifts by a few picoseconds. The window rows name the nominal offset. The offset reached at the pins is about 10 ps more positive, for example +110 and -90 ps in the two 100 ps cases. The output buffer figures come from benches/fe_out.sp. The window rows and the phase_window supply below are from the first window cell, and the recentred cell's are in the section on phase_window.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| reset overlap, ps | 100.6 | 123.6 | 78.7 |
| UP-DN at offset +3, +2, +3 ps, ps | 5.3 | -5.6 | 11.2 |
| UP-DN at offset +47, +45, +48 ps, ps | 60.6 | 52.6 | 65.3 |
| UP-DN at offset -31, -33, -30 ps, ps | -38.2 | -51.2 | -32.9 |
| UP-DN at offset +260, +259, +261 ps, ps | 276.0 | 275.0 | 278.0 |
| UP-DN at offset -240, -241, -240 ps, ps | -248.1 | -261.2 | -243.1 |
| slope of UP-DN over offset, within 40 ps | 1.27 | 1.33 | 1.26 |
| slope of UP-DN over offset, within 250 ps | 1.05 | 1.07 | 1.04 |
| up/upb and dn/dnb edge skew, worst, ps | 11.9 | 10.5 | 16.7 |
| window raised at offset 0, 40, 100, 250 ps | no, no, no, yes | no, no, no, yes | no, no, yes, yes |
| window raised at offset -40, -100, -250 ps | no, no, yes | no, no, yes | no, yes, yes |
| window raised at offset +150, +200 ps | yes, yes | no, yes | yes, yes |
| window rise after the reference edge, 250 ps case, ps | 631 | 826 | 478 |
| window clear after the clk falling edge, ps | 335 | 432 | 263 |
| ref_buffer rising delay, ps | 148 | 193 | 112 |
| ref_buffer falling delay, ps | 209 | 256 | 167 |
| ref_buffer output duty cycle, % | 50.93 | 50.94 | 50.83 |
| ref_buffer supply, uA | 21.2 | 18.2 | 25.1 |
| pfd supply, uA | 76.4 | 74.8 | 77.7 |
| phase_window supply, uA | 9.7 | 9.5 | 10.3 |
| cml_out swing at 4.83 GHz, Vppd | 1.03 | 1.03 | 0.97 |
| cml_out swing at 0.85 V input common mode, Vppd | 0.97 | 0.89 | 0.93 |
| cml_out supply, mA | 3.51 | 3.39 | 3.58 |
| cml_out input capacitance per side, fF | 50.5 | 48.6 | 51.8 |
| cml_out output common mode, V | 1.51 | 1.38 | 1.64 |

The bench CPU time is about 25 s a corner for fe_pfd and about 1 s for fe_out.

| Cell | Transistors | Passives |
|---|---|---|
| ref_buffer | 4 | 1 res_high_po_0p35, 1 cap_mim_m3_1 |
| pfd | 40 | |
| phase_window | 49 | 2 res_high_po_0p35, 1 cap_mim_m3_1 |
| cml_out | 4 instances (tail mult = 160) | 4 res_high_po_5p73 |

## Crossings

We ran both benches once at two crossings that the ranges allow, with `--at temp=-40` on ss_125c_1v71 (slow and cold) and `--at temp=125 --at vdd=1.71` on ff_m40c_1v89 (fast and hot at low supply). Every cell keeps working there.

| Figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|
| reset overlap, ps | 132.7 | 99.1 |
| UP-DN at zero offset (offset 3.0, 2.3 ps), ps | -0.9 | 3.8 |
| window raised at offset 0, 40, 100, 150, 200, 250 ps | no, no, no, no, yes, yes | no, no, yes, yes, yes, yes |
| up/upb and dn/dnb edge skew, worst, ps | 18.6 | 17.4 |
| ref_buffer rising delay, ps | 184 | 135 |
| ref_buffer output duty cycle, % | 51.22 | 50.95 |
| cml_out swing at 4.83 GHz, Vppd | 1.09 | 0.94 |
| cml_out swing at 0.85 V input common mode, Vppd | 0.95 | 0.90 |
| cml_out supply, mA | 3.36 | 3.65 |

## Schematics

The schematics are drawn as circuit diagrams (review finding F8): signal path left to right, vdd at the top and vss at the bottom, wires inside each cell, and labels only for ports, bulk ties and the few nets that would cross the drawing. Nets that a bench, script or note names keep their names. We compared each redrawn netlist with the one of commit c38faf6, before the redraw, by netgen (`scripts/schematic_compare.sh CELL c38faf6`, run at commit d6921ea): the same devices, sizes, connections and port order.

| Cell | Devices | netgen against c38faf6 |
|---|---|---|
| ref_buffer | 6 | circuits match uniquely, no property errors |
| pfd | 42 | circuits match uniquely, no property errors |
| phase_window | 52 | circuits match uniquely, no property errors |
| cml_out | 8 | circuits match uniquely, no property errors |

## Open points

- The slope of UP-DN over the input offset is 1.26 to 1.33 within 40 ps of zero and 1.04 to 1.07 beyond. The response has no dead zone and is monotonic, but it is not one straight line. Two effects add up. The NOR reset trips about 7 ps later when both hold nodes fall together than when one is already low, and the later of two 100 ps pulses loses some width in the output inverters. An earlier sizing with 166 ps of overlap gave 1.18. We kept the 100 ps overlap and left the slope open.
- UP-DN at zero offset is +3, -8 and +8 ps at tt, ss and ff. The ref input comes from ref_buffer with slower edges than the bench's div source, and the hold node discharges faster from the steeper edge. The loop value depends on the divider's real edges.
- The window's trips follow the kit's resistor and capacitor corners, from about 80 ps at ff_m40c_1v89 to 110 to 126 ps at ss_125c_1v71 (section "phase_window"). A pulse just at the threshold gives a runt on the latch input, which the latch resolves either way.
- The recentred window restores its ramp more slowly after power-up than the first cell, so in fe_pfd at ss_125c_1v71 the start-up flag lasts until the second falling edge of clk (section "phase_window"). The Results table above is from the first cell.
- The reset overlap is 124 ps at ss_125c_1v71, inside the 170 ps that the static phase error budget assumes.
- fe_pfd loads each output with 15 fF of pump gates. benches/fe_widths.sp loads the PFD with the real cp_prop and cp_int (outputs held at 0.9 V, trim 2'b10) and the phase window, takes REF from ref_buffer and DIV from the settle bench's divider model behind 2 kohm, and steps DIV from -40 to +40 ps in 5 ps steps. At tt_27c_1v80 (commit b6cc54b, 30 CPU-seconds) no level is full swing. UP peaks at 1.44 to 1.77 V and DN at 1.34 to 1.78 V, upb falls only to 0.49 V and dnb to 0.72 V at their worst levels, and UP-DN grows 1.47 times as fast as the offset within 20 ps. At ss_125c_1v71 and ff_m40c_1v89 (31 to 35 CPU-seconds) that slope is 1.58 and 1.42, and no level is full swing either (UP peaks as low as 1.25 and 1.52 V, DN as low as 1.31 and 1.23 V). These runt pulses make the PFD and pumps deliver about 3.3 times their DC current per picosecond near lock. A reset delay cures that, but it raises the static phase error past its row, so it is not in the schematic. The failure note on the PFD and pumps delivering three times their current near lock gives the runs.
