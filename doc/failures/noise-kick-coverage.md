# Noise budget: charge kicks bunched in the cycle

The first kick transient alternated its kicks between a_p and b_p, 8.618 expected periods apart, so each node moved 0.236 of a cycle from one of its kicks to the next. The expected period is that of N f_ref. With the nominal parameter file the oscillator ran at 4.735 GHz at tt_27c_1v80, 1.4% slow, which shifted each node's step by 0.24 of a cycle and cancelled it. The ten a_p kicks then fell between 1.5 and 2.6 rad of the cycle, and the ISF fit was an extrapolation over the rest.

A short run without kicks (34 cycles) now measures the frequency before the kick run, and each node gets its kicks in one block, 7.618 periods apart, so a residual frequency error moves its step less than half as much. The script also checks that no gap between the kick phases of a node exceeds 0.3 of a cycle. Where one does, it repeats the kick run once at the frequency that run measured.
