# Controller

The controller is a small synchronous block in SystemVerilog that brings the loop up, finds the bank code by counting, checks that the selected mode started, closes the loop and reports lock. Almost all of it runs on clk_ctl, the reference divided by 2 (75 MHz). The band-search counter and the reference watchdog run on clk_cnt, the feedback clock divided by 2, which is also 75 MHz in lock. The register port is synchronous to clk_ctl, so it needs a running reference.

| Module | File | Content |
|---|---|---|
| spectrumpair_ctrl | rtl/spectrumpair_ctrl.sv | top: registers, sequencer, band search, mode and range check, lock detection |
| ctrl_edge_counter | rtl/ctrl_edge_counter.sv | free-running 10-bit gray counter of clk_cnt edges |
| ctrl_watchdog | rtl/ctrl_watchdog.sv | reference watchdog in the clk_cnt domain |
| ctrl_sync | rtl/ctrl_sync.sv | two-flop synchroniser |
| ctrl_reset_sync | rtl/ctrl_reset_sync.sv | reset synchroniser, asynchronous assertion and synchronous release |

## Ports

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| clk_ctl | in | 1 | | reference / 2, 75 MHz |
| clk_cnt | in | 1 | | feedback / 2, counter and watchdog clock |
| rst_n | in | 1 | async | power-on reset, active low |
| addr, wdata, write | in | 4, 8, 1 | clk_ctl | register write port |
| rdata | out | 8 | clk_ctl | register read data, one cycle after addr |
| out_of_window | in | 1 | clk_ctl | from phase_window, held until the next rising edge of clk_ctl |
| band | out | 3 | clk_ctl | bank code, 0 is the highest frequency |
| mode | out | 1 | clk_ctl | 1 selects the high mode (antiphase, N 31 and 32) |
| p, ext | out | 5, 1 | clk_ctl | divider program (below) |
| trim | out | 2 | clk_ctl | cp_prop trim, TRIM_HIGH or TRIM_LOW by mode |
| en, en_vco, en_pump, preset | out | 1 each | clk_ctl | bias, oscillator, pump and preset controls |
| lock, lol | out | 1 each | clk_ctl and clk_cnt | lock and loss-of-lock flags |

The divider program follows the divider's own equation. For N from 16 to 31 the controller drives ext = 1 and p = N - 16 with p[4] = 0. For N from 32 to 63 it drives ext = 0 and p = N - 32. TRIM_HIGH defaults to 2'b01 (cp_prop at 155 uA at tt) and TRIM_LOW to 2'b10 (243 uA). With the fitted gains both modes then sit near 3.5 MHz, 3.6 to 3.9 MHz at tt and 2.9 to 3.9 MHz over the corners and crossings (doc/loop.md, section "Loop centre"). Each default leaves a trim code on either side of it. The trim follows the mode bit of every CTRL write, and reset leaves TRIM_LOW.

Every output comes from a flip-flop with an asynchronous reset, with one deliberate exception. lol is the OR of a clk_ctl flop and the watchdog's clk_cnt flop, as described under the reference watchdog, because a flop with both an asynchronous set and reset is rejected by read_slang. The OR of two flops cannot glitch in this use, because the watchdog flop is only released once the clk_ctl flop is set.

The two tspc_div2 cells that make clk_ctl and clk_cnt take rst_n itself at the top level and not a signal of the controller, because a synchroniser on either clock would never release.

## Registers

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 mode (1 high), 2 restart (self-clearing, reads 0) | read, write | 0 |
| 1 | NDIV | 5:0 N, 16 to 63 | read, write | 32 |
| 2 | STATUS | 0 lock, 1 lol (write 1 to clear), 2 cal_done, 3 cal_fail, 6:4 state | read, bit 1 write | 0 |
| 3 | BAND | 2:0 band, 5:3 fail reason | read | band 4, reason 0 |

Addresses 4 to 15 read as 0 and ignore writes. A write to NDIV is checked on all eight bits of wdata, so a value above 63 is refused and never wrapped into range. A refused write leaves N unchanged, starts nothing and sets fail reason 6. An accepted N is held against the selected mode only when PRESET ends (section "N and mode"). cal_done is high in TRACK and cal_fail in CAL_FAIL.

## Sequence

Reset leaves the controller in OFF with everything off and preset high. Writing enable starts the sequence. Times are counted in clk_ctl cycles of 13.33 ns.

| Code | State | Cycles | Time | en | en_vco | en_pump | preset | band |
|---|---|---|---|---|---|---|---|---|
| 0 | OFF | | | 0 | 0 | 0 | 1 | held |
| 1 | BIAS | 75 | 1.00 us | 1 | 0 | 0 | 1 | held |
| 2 | PRESET | 38 | 0.51 us | 1 | 0 | 0 | 1 | set to 4 |
| 3 | START | 23 | 0.31 us | 1 | 1 | 0 | 1 | 4 |
| 4 | SEARCH | 4 x 146 | 7.79 us | 1 | 1 | 0 | 1 | search codes |
| 5 | CHECK | 146 | 1.95 us | 1 | 1 | 0 | 1 | chosen code |
| 6 | TRACK | until lock | 2.85 us to lock | 1 | 1 | 1 | 0 | chosen code |
| 7 | CAL_FAIL | | | 1 | 0 | 0 | 1 | held for read-back |

PRESET goes to CAL_FAIL instead of START when N lies outside the selected mode's range (reason 7). CLOSE is the first cycle of TRACK. It releases preset and enables both pumps, and it carries state code 6 like the rest of TRACK. The outputs are registered from the next state, so they change on the same clock edge as the state.

The oscillator is off in PRESET, also when PRESET is entered by a restart from a running loop. The new mode therefore always builds up from rest, as in the start-up bench. The core must stay off for this. A mode write with the core left running lowers the core's tail bias once its enable hold has ended, and at ff_m40c_1v89 the tank then stops (note "Dual-resonant oscillator", section "Mode write while oscillating").

## Band search

Each count step waits 15 cycles for the oscillator to settle on its new code and then counts clk_cnt edges over a window of exactly 128 clk_ctl cycles. The count reaches clk_ctl two cycles late through its synchroniser, so both ends of the window are read two cycles later and the step lasts 146 cycles. With clk_cnt = f_osc / (2N) and clk_ctl = f_ref / 2 the count is 128 when f_osc = N f_ref, and one count is 0.8% of frequency. A count above 128 means the oscillator is fast, which calls for a higher code.

- Step 1 counts at code 4 and moves to 6 if fast or 2 if slow.
- Step 2 moves one code the same way, which ends on 1, 3, 5 or 7.
- Step 3 counts there, keeps that code and its distance |count - 128|, and moves to the neighbour on the side of the target (the code above if fast, below if slow). At code 7 with a fast count there is no neighbour, so the step counts code 7 again.
- Step 4 counts the neighbour and keeps it only if its distance is strictly smaller. A tie keeps the code of step 3.

The two codes compared in step 4 bracket the target, so the kept code is the nearer of the two codes around it. With the tank silent every count is 0, the search walks down to codes 1 and 0, and CHECK then reports no oscillation.

The search only moves toward higher frequency after a slow count, so it never visits a code more than two bank steps above a code that counted slow. The highest frequency that the divider sees during a search is therefore the larger of the code-4 frequency and about 1.05 N f_ref (two steps of about 2.5%). Code 0 in particular is counted only when code 1 was slow.

## Mode and range check

The channel is checked twice. N is held against the selected mode before the oscillator starts, and the chosen code is counted once more after the search.

| Reason | Meaning | Set |
|---|---|---|
| 0 | none, go to TRACK | CHECK, any count not caught below |
| 1 | no oscillation | CHECK, count of 31 or less |
| 2 | wrong mode | CHECK, count of 32 to 90, or 181 and above |
| 3 | out of range, too fast at code 7 | CHECK, count above 128 + T at code 7 |
| 4 | out of range, too slow at code 0 | CHECK, count below 128 - T at code 0 |
| 5 | no lock within 5 us of TRACK | TRACK |
| 6 | N refused | NDIV write outside 16 to 63 |
| 7 | N outside the selected mode's range | end of PRESET |

CHECK decides in the order of the table. T is 2 in the high mode and 1 in the low mode (TOLERANCE_HIGH and TOLERANCE_LOW), so code 7 fails above 130 or 129 counts and code 0 below 126 or 127. The wrong-mode limits sit at 128 / sqrt(2) and 128 sqrt(2), halfway in ratio between the wanted mode (128) and the other mode (64 or 256). Reasons 1 to 5 and 7 end in CAL_FAIL, where the oscillator and pumps are off and the band and reason stay readable until the next restart or the next start from OFF. The reason is cleared when enable starts the sequence from OFF and on every accepted restart.

### N and mode

When PRESET ends, N is compared with the range of the selected mode. An N outside it goes to CAL_FAIL with reason 7, and the oscillator is never enabled. Without this check an N meant for the other mode would start the oscillator, and CHECK would count about 64 (N = 32 in the low mode) and report a wrong mode, although the tank runs in the selected one.

| Mode | N | Band over codes 0 to 7 and vi 0.5 to 1.3 V |
|---|---|---|
| low | 16 to 17 | 2.132 GHz (ss_125c_1v71) to 2.673 GHz (ff_m40c_1v89) |
| high | 28 to 35 | 4.167 GHz (ss_125c_1v71) to 5.259 GHz (ff_m40c_1v89) |

The ranges (N_LOW_MIN to N_LOW_MAX, N_HIGH_MIN to N_HIGH_MAX) hold every N whose channel lies in the band at one or more of the three fitted corners below. An N in range that a given part cannot reach still runs the search and ends in too_fast or too_slow, as a short bank does.

Mode and N are separate registers, so a change between the modes takes two writes. Each write restarts from PRESET, and N is checked only when PRESET ends, 0.51 us after the last write. Two writes within that time are therefore taken together in either order. With a longer gap the first write can end in CAL_FAIL with reason 7, and the second write then restarts the sequence from there.

### End-code tolerance

At code 0 or 7 the search has no code left beyond, so CHECK must make sure that cp_int can still pull the oscillator onto the channel within its working range (vi 0.5 to 1.3 V, preset to vcm). A fast count at code 7 needs vi to fall, and a slow count at code 0 needs it to rise. A count of c can come from a frequency of almost c + 1 counts, because the window starts anywhere in a clk_cnt period. T is therefore the smallest reach in counts, over code 7 downward and code 0 upward at every fitted corner, less one count and rounded down. A code that counts c at vcm reaches the channel downward if c f(0.5 V) / f(vcm) is at most 128, so the reach is 128 (f(vcm) / f(0.5 V) - 1) downward and 128 (1 - f(vcm) / f(1.3 V)) upward.

| Corner | Mode | Code | f at vcm (GHz) | vi to 0.5 V | vi to 1.3 V | Counts down | Counts up |
|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | high | 0 | 4.9393 | -2.84% | +2.95% | 3.74 | 3.67 |
| tt_27c_1v80 | high | 7 | 4.3991 | -2.40% | +2.28% | 3.15 | 2.86 |
| tt_27c_1v80 | low | 0 | 2.4851 | -2.05% | +2.43% | 2.67 | 3.03 |
| tt_27c_1v80 | low | 7 | 2.2576 | -1.75% | +1.96% | 2.29 | 2.46 |
| ss_125c_1v71 | high | 0 | 4.8317 | -2.83% | +2.50% | 3.72 | 3.13 |
| ss_125c_1v71 | high | 7 | 4.2700 | -2.41% | +1.97% | 3.16 | 2.47 |
| ss_125c_1v71 | low | 0 | 2.4053 | -2.00% | +2.04% | 2.61 | 2.56 |
| ss_125c_1v71 | low | 7 | 2.1697 | -1.74% | +1.64% | 2.26 | 2.06 |
| ff_m40c_1v89 | high | 0 | 5.0995 | -3.01% | +3.12% | 3.97 | 3.87 |
| ff_m40c_1v89 | high | 7 | 4.5805 | -2.60% | +2.43% | 3.42 | 3.03 |
| ff_m40c_1v89 | low | 0 | 2.5988 | -2.30% | +2.85% | 3.02 | 3.54 |
| ff_m40c_1v89 | low | 7 | 2.3731 | -1.97% | +2.32% | 2.57 | 2.90 |

The least reach is 3.13 counts in the high mode (code 0 upward at ss_125c_1v71) and 2.26 counts in the low mode (code 7 downward at ss_125c_1v71), which gives T = 2 and T = 1. The table comes from `python3 scripts/check_reach.py FILES`, which also prints the N ranges above and the values in the RTL beside them. The tt and ss rows are read from model/params_tt.txt and model/params_ss.txt (model bench at commits 8f56373 and d9bfc9f). The ff rows are read from the parameter file of `signoff sim signoff/spectrumpair.toml model --corner ff_m40c_1v89` at commit ee09f61 (8.9 CPU-minutes), which is not kept in model/. Its tuning curves give the same code ranges as the ff column of the note "Fitted model parameters". Only its tuning curves are used here.

Note that T follows the worst corner, so a typical part can fail where its own curves would still pull it in (code 0 of the low mode reaches 3.03 counts at tt). We accept that, because a flagged CAL_FAIL is better than a lock outside cp_int's range. On the controller of commit ee09f61, with a tolerance of 3 counts in both modes, the logic bench cases end_code7_low_fast and end_code0_low_slow both entered TRACK and locked in the model, the first at a vi of about 0.44 V by the tt curve extended below 0.5 V. A wider vi range would need cp_int to hold its matching beyond 0.5 to 1.3 V (note "Design review", finding R9), so the range stays.

## Lock detection

TRACK first waits 150 cycles (2.0 us) for the loop to settle. From then on every clk_ctl cycle in which out_of_window was low counts as in window, and lock is set after 64 consecutive in-window cycles. Because one clk_ctl cycle holds two reference cycles, this covers 128 reference cycles. The first lock of a cold start therefore comes 214 cycles (2.85 us) after CLOSE.

- An out-of-window cycle clears lock on the next clock edge and sets lol if lock was high. Out-of-window cycles during acquisition do not set lol.
- After a loss of lock the controller stays in TRACK and sets lock again after 64 in-window cycles. It does not search again.
- If lock has not been set 375 cycles (5.0 us) after CLOSE, the controller goes to CAL_FAIL with reason 5.
- lol stays set until 1 is written to STATUS bit 1.

## Writes during operation

A write that changes mode, any accepted write to NDIV, or a write of restart starts the sequence again from PRESET, provided the controller is past BIAS. In OFF and BIAS the new values are simply stored and used when the sequence reaches START. enable low returns to OFF from any state on the next clock edge, and the registers and lol keep their values there.

## Reference watchdog

With the reference stopped, clk_ctl stops too, so lock must be cleared from the clk_cnt domain. The clk_ctl domain sends a beat that toggles every second clk_ctl cycle. The watchdog synchronises it into clk_cnt and counts clk_cnt edges in which the beat did not move. It is armed only while lock is high, and after four such edges it sets ref_lost. ref_lost clears lock through the lock flop's asynchronous reset and drives lol through the OR, so neither needs clk_ctl.

The beat toggles every second cycle and not every cycle, because clk_ctl and clk_cnt are phase-aligned in lock. A toggle sampled exactly on its own transitions could be read as still for several edges in a row, whereas this beat has a settled sample between any two transitions, so it moves at least once every three clk_cnt edges. Lock then falls 5 to 8 clk_cnt periods after the last clk_ctl edge.

ref_lost is released only by a four-phase handshake. The clk_ctl domain synchronises it (ref_lost_seen), clears the in-window count, and sets its own lol flag. Only when ref_lost_seen has come back through a second synchroniser does the watchdog release ref_lost. When the lock flop's asynchronous reset releases, its D input is therefore already low, and lock can return only after 64 new in-window cycles. A reference that stops for only a few cycles is handled the same way.

## Clock-domain crossings

| Signal | From | To | Handling |
|---|---|---|---|
| rst_n | pad | clk_ctl, clk_cnt | asynchronous assertion, release through a reset synchroniser per domain |
| edge count | clk_cnt | clk_ctl | 10-bit gray code from flops, two-flop synchroniser, converted to binary in clk_ctl |
| out_of_window | phase_window | clk_ctl | one flop, whose output is used only at the following edge, so it has a whole period to resolve |
| beat | clk_ctl | clk_cnt | two-flop synchroniser |
| lock (arming) | clk_ctl | clk_cnt | two-flop synchroniser |
| ref_lost | clk_cnt | clk_ctl | asynchronous reset of lock, OR into lol, and two-flop synchroniser as ref_lost_seen |
| ref_lost_seen | clk_ctl | clk_cnt | two-flop synchroniser, acknowledge for ref_lost |

A silent tank stops clk_cnt, so the count must be read without anything that waits for clk_cnt. The gray counter simply stands still, the two snapshots taken 128 cycles apart are equal, and the count reads 0. The gray bits must reach the synchroniser with less skew than one clk_cnt period (about 6 ns at the 166 MHz of a wrong-mode low-mode start), which the flow has to constrain with a maximum delay on those paths. The two clocks are otherwise asynchronous to each other, and the flow must treat them as separate clock groups.

phase_window keeps out_of_window high through at least one rising edge of clk_ctl. A flag that rises just at that edge can be caught by the window's own flop and missed by the controller's, and then it is lost. A phase error that persists sets the flag again one reference cycle later, so we accept that case.

## Cold start

The budget counts the cycles of the table above from the enable write.

| Part | Cycles | Time |
|---|---|---|
| BIAS | 75 | 1.00 us |
| PRESET | 38 | 0.51 us |
| START | 23 | 0.31 us |
| SEARCH, four counts | 584 | 7.79 us |
| CHECK | 146 | 1.95 us |
| TRACK settling wait | 150 | 2.00 us |
| 64 in-window cycles | 64 | 0.85 us |
| total | 1080 | 14.40 us |

The specification's limit is 20 us. Lock is reached at 14.40 us only if the loop is inside the window when the settling wait ends, because every out-of-window cycle after the wait restarts the 64-cycle count. The time-out allows 2.15 us beyond that for a slow acquisition. The latest possible lock comes at the time-out, 16.55 us after the enable write, which still meets the limit. The measured cold start of the fitted model is the model bench's figure and is not repeated here.

## Synthesis and checks

`scripts/rtl_check.sh` writes its logs, the mapped netlist and the cell statistics to build/rtl/. It lints rtl/ with `verilator --lint-only -Wall`, synthesises it with Yosys (read_slang, dfflibmap and abc on the sky130_fd_sc_hd tt_025C_1v80 library, with the lpflow and probe cells excluded as in the stock flow), and fails on any latch or unmapped cell. One waiver is in the source. ref_lost is both synchronised and used as an asynchronous reset, by design, so its SYNCASYNCNET warning is switched off at its declaration.

The reset test is benches/logic_reset_tb.sv in Icarus. It holds the register inputs and out_of_window at X until reset is released, runs both clocks, and checks every output bit with === before the first clock edge, during reset, after release and while reading every address. It prints `unknown_outputs = N` and exits non-zero when N is not 0. The first check comes before any clock edge because a flop without reset that is clocked during reset can load a known value through the case default of an unknown address, and rdata would then pass.

The closed-loop cases are the logic bench's (benches/logic.py with the cases in tests/cases/logic). It runs the controller inside the real-number model on model/params_tt.txt, the tt_27c_1v80 values of the present oscillator from the model bench (doc/model.md, section "Parameters at tt"). The logic bench is in signoff/ (rows logic_bench, logic_cases and logic_reset), and its planted fault is tests/faults/watchdog_lock_clear.patch, which must fail logic_bench. The figures below are from the development runs of commit 20b06c1 (`make rtl`, and `signoff sim signoff/spectrumpair.toml logic --corner tt_27c_1v80`, 65 s of CPU) and of the check run named in the README.

| Run | Figure | Result |
|---|---|---|
| `scripts/rtl_check.sh` | Verilator -Wall warnings | 0 |
| `scripts/rtl_check.sh` | cells, of which flip-flops | 608, 144 |
| `scripts/rtl_check.sh` | area (Yosys stat, tt library) | 6350 um2 |
| `scripts/rtl_check.sh` | latches, unmapped cells | 0 |
| logic_reset_tb | unknown outputs | 0 |
| logic_reset_tb, resets of band and rdata removed in a scratch copy (earlier RTL, not rerun) | unknown outputs | 11 |
| logic bench, 23 cases | failed cases | 0 |
| logic bench, cold_start_high_32, cold_start_high_31, cold_start_low_16 | mark before the enable write to lock | 14.427 us in each, bands 1, 3 and 2 |
| logic bench, end_code7_low_fast and end_code0_low_slow | CHECK count, reason | 130, too_fast and 126, too_slow |
| logic bench with tests/faults/watchdog_lock_clear.patch on a copy | failed cases | 2 (reference_stop: lock stays high with the reference stopped, and the window assertion fires) |

The cold start runs end with lock set by the controller, which needs 64 in-window cycles, so the loop had settled into the window. The OpenROAD flow has not been run on this RTL yet. Its constraints must treat clk_ctl and clk_cnt as asynchronous clock groups and limit the delay of the gray count bits as described above.
