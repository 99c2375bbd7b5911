# divider: miscounts and silence at the slow corner after the secondary was resized

In the check run of commit ef960fc, after the secondary of the mode transformer was resized (56/8 um varactor, 100 ohm), two divider figures failed at ss_125c_1v71 and at no other corner:

- div_range: at 1.05 times the search top in the high mode, all 18 periods read wrong, 31 to 33 oscillator cycles for N = 32. The check run of commit 689dbfd, with the first secondary, read 0.
- cycles: in both low-mode runs the oscillator ran at 2.4006 GHz on code 0 with vi at 0.91 V, but the deck's measure div_t2 found no second fb rising edge, so the deck stopped before it wrote a figure.

Both were put down to a divider with no margin on input swing at ss. They are not. The divider counts exactly in both cases, and each failure is a fault of the measurement. The div_range count is fixed, and the cycles deck's reading window is still to be widened in benches/loop_start.inc.

## div_range

benches/div_range_count.py counted the input rising edges between successive fb rising edges. At ss_125c_1v71 the fb edge lands 0.997 and 1.010 input cycles after an input edge, in turn, because fb's period alternates by 2.5 ps with the state of the clk_cnt divider that loads it (6277 and 6272 ps against 6275 ps for 32 cycles at 5.1 GHz). Successive fb edges therefore fall on either side of one input edge, and the count read 33, 31, 33 and so on, although every pair of periods held exactly 64 cycles. With the first secondary the drive was 19 MHz higher and the swing 7 mV larger, which moved the fb edge off the input edge, so the same divider read 0.

The script now places each fb edge by its phase within the input cycle and flags a period more than 0.05 input cycles away from N. On the stored table of the failing run it reads 31.987 to 32.013 cycles and no error. A test holds fb edges 3 ps either side of an input edge (the old script reads 18 errors there), and another checks that a 0.2-cycle step is still an error.

## cycles

A development copy of the cycles deck (low-mode twin only, fb written out before the reading) was run at ss_125c_1v71 on commit 74e6546, in 243 s of CPU. fb rose every 16 oscillator cycles through the whole band search, from 100 ns to 377.8 ns, with 0.488 V of tank A swing per side. At the reading the deck looks for two fb rising edges in the 12 ns carrier window before the stop, and the fb period there is 6.665 ns, so a second edge exists only if the first comes within 5.3 ns of the window's start. In this run the first came 6.19 ns in, and the next fell 0.86 ns after the stop. The stop is placed by the reference phase while fb runs at its own phase, so the reading fails in about one run in five at any corner and mode, and the twin and the pumped run of one mode fail together because they are identical up to CLOSE.

The fix belongs in benches/loop_start.inc: read div_t1 and div_t2 from a window of at least two fb periods (for example from now - 16n) instead of the carrier window. The same copy with that window was run with the pumps on (cycles_run_m0, 85 ns after CLOSE) at ss_125c_1v71 on commit 74e6546, in 307 s of CPU. The reading passed, DIV was placed 200 ps late, fb held 16 oscillator cycles in every period through CLOSE, and the DIV-REF offset fell from 219 ps to 70 ps over the 85 ns after CLOSE. The loop deck is maintained elsewhere, so the fix is not made here.

## Margin

The divider needs 0.10 V peak per side at 5.5 GHz and 0.07 V at 2.7 GHz at every corner, against 0.33 V of tank A swing or more (high mode, code 7, ss_125c_1v71; doc/divider.md, Input margin). No circuit was changed.
