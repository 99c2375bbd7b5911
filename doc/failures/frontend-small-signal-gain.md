# frontend: PFD and pumps deliver three times their current near lock

Near lock the PFD and both pumps deliver about 3.3 times their DC current per picosecond of phase error. The loop then runs near 15 MHz with 29 degrees of margin, where the loop equation with DC currents gives 3.7 MHz and 62 degrees. Beyond about 150 ps the slope returns to the DC current.

## Transfer runs

We ran the front end as the settle bench's transfer run does, with REF through ref_buffer from 50 ohm and 200 fF, DIV from the settle bench's divider model behind 2 kohm, both pumps into held outputs (vp = vi = 0.9 V) and the phase window on the PFD. DIV was stepped from -60 to +45 ps in 5 ps steps plus four far levels, two cycles a level with the second read. The slope is a straight line over the levels within 20 ps of the offset where cp_int nets no charge, divided by the cp_current DC current of the same corner (Ip 155.1 and 242.5 uA, Ii 58.5 uA at tt). The deck was a scratch copy, 73 to 91 CPU-seconds a corner for both trims.

| Charge slope over DC current | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| cp_prop, trim 2'b10, present PFD | 3.27 | 3.26 | 3.14 |
| cp_prop, trim 2'b01, present PFD | 3.31 | 3.33 | 3.25 |
| cp_int, present PFD | 3.30 | 3.21 | 3.20 |
| cp_prop, trim 2'b10, reset delay of 190 ps overlap | 1.15 | 1.13 | 1.18 |
| cp_prop, trim 2'b01, reset delay of 190 ps overlap | 1.21 | 1.19 | 1.22 |
| cp_int, reset delay of 190 ps overlap | 1.15 | 1.11 | 1.17 |

## Cause

The reset loop is faster than the output chain. At zero offset the hold nodes are restored about 120 ps after they fall, while up only starts to rise 110 ps after its hold node falls and rises for about 70 ps into its 70 fF of switch gates. No output reaches the rail near lock. The fe_widths bench gives these widths at vdd/2 (tt_27c_1v80, commit b6cc54b, 30 CPU-seconds):

| Offset at the pins (ps) | -13.3 | -3.7 | 6.7 | 16.2 | 26.7 | 46.7 |
|---|---|---|---|---|---|---|
| UP width (ps) | 73.1 | 76.7 | 88.5 | 99.6 | 107 | 128 |
| DN width (ps) | 101 | 89.6 | 84.4 | 82.1 | 76.2 | 72.3 |
| UP peak (V) | 1.45 | 1.46 | 1.55 | 1.65 | 1.67 | 1.76 |
| DN peak (V) | 1.63 | 1.53 | 1.43 | 1.46 | 1.38 | 1.36 |

Over -40 to +40 ps UP never rises above 1.77 V, DN never above 1.78 V, upb never falls below 0.49 V at its worst level and dnb below 0.72 V, so none of the 17 levels is full swing. UP minus DN grows 1.47 times as fast as the offset within 20 ps.

The pump_width bench drives each pump through copies of the PFD's last stages (with the dummy gates) from ideal 40 ps edges, with the outputs held (tt_27c_1v80, commit b6cc54b, 18 CPU-seconds). The charge follows the width at the DC current once the gate passes about 1.8 V, and rises faster while the pulse is still growing in height:

| Drive (ps) | 60 | 80 | 100 | 120 | 150 | 200 |
|---|---|---|---|---|---|---|
| cp_prop 2'b10 up: width (ps), charge (fC) | 20, 11.3 | 54, 18.4 | 79, 24.1 | 100, 29.5 | 130, 37.2 | 180, 49.9 |
| cp_prop 2'b10 down: width (ps), charge (fC) | 32, 0.3 | 62, 6.7 | 85, 17.1 | 106, 24.6 | 136, 33.6 | 186, 46.1 |
| dQ/dw over the DC current, cp_prop up / down | 0.85 / 0.87 | 0.96 / 1.83 | 1.02 / 1.48 | 1.03 / 1.23 | 1.04 / 1.04 | 1.01 / 1.00 |
| dQ/dw over the DC current, cp_int at 0.9 V up / down | 0.75 / 0.94 | 0.92 / 1.85 | 0.97 / 1.46 | 1.00 / 1.23 | 1.00 / 1.07 | 1.00 / 1.01 |

A 40 ps drive gives a runt that peaks at 0.38 V on up and 0.55 V on dn. cp_prop at 2'b01 and cp_int at 0.5 and 1.3 V follow the same pattern, with down slopes of up to 2.0 and 1.9.

The width change alone predicts about 1.7 times the DC current near lock (UP grows by 0.85 ps and DN shrinks by 0.62 ps per ps of offset, at pump slopes near 1.0 for up and 1.4 for down). The rest comes from pulse height. In the PFD both pulses are runts near lock, and the later pulse gains height as well as width. The pump switch carries current only as far as its gate is driven, so the charge grows with the height as well. A pulse that reaches the rail carries only its width.

## Repair tried

Two inverters between the reset NOR and the arm discharge gates keep both hold nodes low until the outputs reach the rails. With MPD1/MND1 at 1.0/0.42 um and MPD2/MND2 at 2.0/1.0 um (L = 0.15 um) the overlap is 190 ps at tt in fe_pfd, every level of fe_widths is full swing (peaks 1.84 to 1.88 V), UP minus DN grows 1.06 times the offset, and the charge slope falls to 1.11 to 1.22 times the DC current (table above). The PFD draws 93.5 uA against 79.0 uA.

The pump bench then failed static_phase_error. Its search assumes 3 Ii per ps, which no longer converges, so these runs used a copy that assumes 1 Ii per ps and takes the secant of blocks 3 and 4 only above 0.5 Ii per ps. With this delay tt sample 2 gave -45.1 ps. Shorter delays trade the two figures:

| Reset delay (MPD1/MND1, MPD2/MND2, um) | fe_pfd overlap at tt (ps) | Slope over DC current at ff, cp_prop 2'b10 / 2'b01 / cp_int | Worst static phase error (ps) |
|---|---|---|---|
| none (present) | 90.3 | 3.14 / 3.25 / 3.20 | 31.67 (check run of a02870f) |
| 4.0/2.0, 8.0/4.0 | 157.4 | 1.34 / 1.43 / 1.33 | 39.22 at ss (all 16 samples), 41.35 at ff sample 6 (run stopped there) |
| 2.0/1.0, 4.0/2.0 | | 1.33 / 1.42 / 1.32 | 32.75 at tt, 42.29 at ss sample 2, 40.85 at ff sample 6 (one sample at tt and one at ss did not converge) |
| 1.0/0.42, 2.0/1.0 | 189.7 | 1.18 / 1.22 / 1.17 | 45.1 at tt sample 2 (four samples run) |

The static error is the mismatch charge per cycle divided by the charge slope. The excess slope had divided the mismatch by about three, so the row was met only because of the fault. With the slope at its DC value the same samples lie near the limit even with a 157 ps overlap. For that reason the reset delay is not in the schematic. The repair needs the pump mismatch reduced first (cp_int and cp_prop up against down), and then the reset delay of the first row above, or output stages that reach the rail within the present overlap.

## Second attempt

We put the reset delay of the last row back (MPD1/MND1 1.0/0.42 um, MPD2/MND2 2.0/1.0 um) after the pump search had been made to converge at 1 Ii per ps, and re-centred the offset. The search itself had two faults in this regime:

- The deck read each block's charge with the integ measure of meas, which differed from the post script's trapezoid by up to 1 fC a window. Trapezoidal integration makes the current of the held vi source ring by about 7.5 uA from one 100 ps step to the next between edges, and the two integrals treat that ringing differently. At tt with the dummy gates at 6 um, block 3 at vi = 0.9 V read -0.93 fC in the deck against +0.05 fC in the post script, and the deck sent block 4 20 ps the wrong way. In the fixed search both read the running trapezoidal integral at the window edges.
- The search could stop after block 3, which left the post script a slope to an early block only. An early block is off by up to 0.9 fC a cycle, which is 15 ps at 1 Ii per ps. The fixed search always runs block 4, at least 2 ps from block 3.

The fixed search (commits 4dabe29 to db41c52, kept in the history by a merge that took none of their files) is not in benches/pump.sp yet. It costs about 39 CPU-seconds a sample against about 30, because every vi point runs block 4, and it serves only once the reset delay is in. With those fixes every vi point of every sample below converged, the step from the last block to zero was at most 2.7 ps, and run_s was 29 to 46 s a sample with four to six simulations on the machine.

Zero-charge offset without mismatch (pump, `--samples 0`, schematic, DIV minus REF in ps at vi = 0.5, 0.9 and 1.3 V):

| PFD | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| reset delay, dummy gates 6 um | -0.7, -6.2, -6.3 | -13.2, -15.9, -11.9 | 7.7, -0.7, -2.2 |
| reset delay, dummy gates 3 um | | | 9.7, 3.3, -0.5 |
| reset delay, dummy gates 2 um (commit 4dabe29) | 3.2, -1.0, -0.4 | -7.0, -9.6, -5.5 | 10.5, 4.7, 0.9 |
| the same, last four stages of each side doubled, dummy gates 28 um | 9.4, -0.5, -6.1 | -5.8, -10.7, -13.8 | 14.0, 0.4, -7.1 |
| the same, dummy gates 2 um, MNRR 1.7 um | 8.2, 5.5, -0.6 | -3.0, -7.2, -9.3 | 9.6, 5.6, -0.2 |

The ff figures of the first row come from the search before the charge fix. The last two rows, and the second PFD of the table below, were run from schematic edits on commit 5545a80 that were not committed. Doubling the last stages means MPOR/MPOD 12 um, MNOR/MNOD 6 um, MPCR/MPCD 10.8 um and MNCR/MNCD 7.6 um. Wider dummy gates then spread the offset over vi, because they slow the edges that the NMOS switch sees at its source voltage. A narrower arm discharge device on the REF side (MNRR) ends UP later without touching the edges, and 1.7 um against 4 um centred the offset within 9.6 ps at every corner and vi.

Over 16 mismatch samples (pump, `--samples 16 -j 2`) the row still fails:

| PFD | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| reset delay, dummy gates 2 um (commit 4dabe29), worst | 41.77 (sample 2, 0.5 V) | 55.81 (sample 2, 0.5 V) | 46.93 (sample 6, 0.5 V) |
| the same, standard deviation at 0.5, 0.9, 1.3 V | 18.8, 12.5, 13.9 | 17.8, 14.3, 13.9 | 20.9, 11.0, 12.8 |
| doubled last stages, MNRR 1.7 um, worst | 30.26 (sample 2, 0.5 V) | 52.34 (sample 2, 0.5 V) | not run |
| the same, standard deviation at 0.5, 0.9, 1.3 V | 15.4, 10.4, 11.5 | 16.0, 12.9, 12.1 | |

Sample 2 lies 38 to 49 ps below the centre at tt and ss with either PFD, so re-centring cannot bring it in, and the larger output stages take only a tenth to a sixth off the spread. In charge the spread is roughly what it is with the runt pulses. The present PFD gives a standard deviation of 2.7 to 7.3 ps over vi and corner at about 3.3 Ii per ps (pump, 16 samples, commit db41c52), and the reset delay 11 to 21 ps at 1.1 to 1.2 Ii per ps, although its overlap is twice as long. Most of the spread therefore does not scale with the overlap, and it most likely comes from the pumps. The reset delay stays out of the schematic until that mismatch is reduced.

Copies of a sample's run folder run by hand do not draw the same mismatch as the signoff run of that sample (tt sample 2 of commit 4dabe29 gave -7.4 ps at 0.5 V from a copy against -41.77 ps from signoff), so only signoff runs are quoted here.

## Third attempt: where the mismatch comes from

The runs of this section used scratch copies of commit d58437c with the PFD of commit 4dabe29 (reset delay, dummy gates 2 um), the fixed search of commit db41c52 and cp_int's netlist edited as named. None of these edits is in the schematic.

**Attribution.** The kit draws only a threshold shift per device, scaled by 1/sqrt(L W mult), and `mult` enters its models only there (the device count is set by `m`). Raising `mult` to 1e12 on chosen devices of one sample's run folder therefore removes their mismatch and leaves every other draw as it was. A folder copy reproduces its signoff run only with the kit's ngspice start-up file beside it (HSPICE compatibility); without it the copy draws other values, which explains the mismatch of hand copies noted above. On tt sample 2, with cp_int's sources and sinks at four times their area (variant E below), DIV minus REF at vi = 0.5, 0.9 and 1.3 V:

| Mismatch kept on | 0.5 V | 0.9 V | 1.3 V |
|---|---|---|---|
| every device (the signoff sample) | -32.38 | -26.29 | -28.43 |
| none | 8.19 | -0.96 | -2.98 |
| cp_int only | -23.62 | -19.83 | -24.30 |
| PFD only | 3.56 | -4.17 | -4.72 |
| cp_int: sources MP1, MR1 only | -7.30 | -8.28 | -12.25 |
| cp_int: sinks MN1, MR4, MB1 only | -0.31 | -4.79 | -7.82 |
| cp_int: switches and their replicas only | -0.22 | -9.02 | -11.06 |
| cp_int: park follower only | 9.12 | -0.02 | -1.76 |
| cp_int: replica amplifier only | 8.15 | -0.96 | -2.79 |

cp_int carries about 90% of the sample's offset and the PFD about 10%. Within cp_int the sources, the sinks and the switches each matter, and the follower and amplifier do not. Deliberate offsets at tt without mismatch (base cp_int) give the sensitivities: 1.2 uA (2%) more source current moves the zero by -10.6, -6.2 and -6.8 ps, 1.2 uA more sink current by +13.3, +6.2 and +7.3 ps, and 5 mV on the follower by -0.8, -1.45 and -1.4 ps. 1% of source or sink mismatch therefore costs 3 to 7 ps, which is a current mismatch flowing for about 350 to 750 ps a cycle, longer than the 190 ps overlap; these runs do not separate how much of that falls in the switch transitions. The kit's threshold coefficients are 10.9 mV um for pfet_01v8_lvt, 5.86 for pfet_01v8, 5.46 for nfet_01v8_lvt and 3.36 for nfet_01v8, so the lvt sources (20 um2 against a 10 um2 replica) were the worst devices of the cell.

**Variants over 16 samples** (pump, `--samples 16 -j 3`; worst magnitude in ps; "no conv." counts the samples whose search ended more than 5 ps from zero, which fail the row):

| cp_int variant | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| E: sink units L = 2, W = 3 um (4x area), sources and replica pfet_01v8_lvt L = 1, W = 10 um (4x) | 32.38 (sample 2), all converged | 29.92 over 14, no conv. 2 (sample 2 about -48 from its blocks) | not run |
| A: as E with the sources and replica pfet_01v8 (nominal VT) | not run | 27.10 over 13, no conv. 3 | not run |
| B: as A with the up switches at W = 8 um | not run | 36.15 over 10 (5 to 9 ps more than A at 1.3 V in the same samples), no conv. 6 | not run |
| A2: as A with the replica amplifier's load pfet_01v8 | not run | no conv. 16: the replica loop fails at vi = 1.3 V (15 fC a cycle at every offset) | stopped after the ss result |
| A4: as A with the replica amplifier's tail at 30 uA | 38.84 over 9, no conv. 7 | 27.96 over 7, no conv. 9 | 51.73 over 11, no conv. 5 |

Variant A halves the sample 2 offset at ss (-24.8, -25.4 and -16.9 ps against about -48 with E), because nominal-VT sources have about half the lvt mismatch per area. It brings two new faults. Its sources' gate vbp sits near 0.67 V at ss while the amplifier's lvt mirror sits near 1.2 V, so the replica settles about 20 mV from vi. Its larger gate capacitance takes a larger kick when the source switch closes at enable, and the replica node then settles with a time constant of about 50 ns. The blocks of the search still move by up to 0.4 fC a cycle after 130 ns (ss sample 5 read -0.55 fC at first and -0.92 fC 60 ns later at one offset), so the search does not converge on some samples. A faster amplifier (A4) made both the convergence and the centre at 0.5 V worse.

**Result.** No variant passes at all three corners, and the search needs longer waits with the larger devices, which the pump bench's one-minute cap and CI's bound do not allow today. The reset delay therefore stays out of the schematic after three attempts, and charge_slope_ratio and the loop rows stay pending with the figures of the present PFD. The next attempt starts from variant A and needs three things: an enable that does not kick vbp (for example the source switch on the drain side), a replica amplifier whose load matches the source's VT with headroom at vi = 1.3 V, and a pump bench whose search reads blocks only after the replica has settled.
