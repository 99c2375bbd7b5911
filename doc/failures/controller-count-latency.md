# controller: band settling shortened by the count synchroniser

The search first took its snapshots of the count at the end of the 15-cycle settling wait and 128 cycles later. The count reaches clk_ctl through a two-flop synchroniser and the count_now register (controller-count-decode-path.md), so each snapshot held the counter as it was two cycles earlier. The window still spanned 128 cycles, but it opened 12 cycles after the band change, so the oscillator had 160 ns instead of 200 ns to settle on its new code.

Both snapshots are now taken COUNT_LATENCY (2) cycles later, so the window opens 15 cycles after the band change. Every count step lasts 146 cycles instead of 143, and the cold start budget grows from 14.2 us to 14.4 us. An Icarus run of the controller with a stand-in oscillator of known frequency gave counts within one of 128 times the frequency ratio at every step.
