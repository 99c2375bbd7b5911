# divider: miscounts and silence at the slow corner after the secondary was resized

Open. In the check run of commit ef960fc, after the secondary of the mode transformer was resized (56/8 um varactor, 100 ohm), two divider figures failed at ss_125c_1v71 and at no other corner:

- div_range: at 1.05 times the search top in the high mode, all 18 periods were wrong, 31 to 33 oscillator cycles for N = 32. The check run of commit 689dbfd, with the first secondary, read 0.
- cycles: in both low-mode runs the oscillator ran at 2.4006 GHz on code 0 with vi at 0.91 V, but fb gave fewer than two rising edges after CLOSE, so the deck's measure div_t2 found nothing. The check run of 689dbfd stopped at the same measure, when the low band did not reach 2.40 GHz there, so that stop was then put down to the band alone.

The div_range bench at ss_125c_1v71 was run on the same tree with each secondary (development runs, 2026-12-22): with the first secondary the search top is 4.880 GHz with 0.464 V of swing per side on tank A, and the divider counts every period at 5.124 GHz; with the new one the search top is 4.862 GHz with 0.457 V, and all 18 periods are wrong at 5.105 GHz. A 1.4% smaller drive tips the divider, so cml_div23 behind div_buffer has almost no margin on input swing at ss; the secondary did not make that weakness, it exposed it.

Cause of the low-mode silence in the cycles bench: not traced. The divider takes its input from tank A, and the secondary sets how the two tanks share the swing; at ss the start-up bench reads 1.33 Vppd on tank A at high-mode code 7. The next step is the divider's input swing and common mode at ss in both modes, against the div_buffer and cml_div23 block benches.
