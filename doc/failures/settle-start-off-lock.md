# settle bench: loop started away from its lock state

The settling run started with vi at the fitted vi0 and DIV on REF. Neither is the lock state of the transistor loop, because cp_prop nets charge at the static error and holds vp off its rest level, so vi must make up the frequency. With the cp_prop enable transient on top, the loop was still moving when the step came. At ss_125c_1v71 in the low mode the error before the step was 36.4 ps against a static error of about 13 ps from the transfer run, and vi was still 8.8 mV below its value at the end of the run. The model starts in lock, so the two responses were not answers to the same step.

The bench now runs the transfer first and starts the loop at the lock state it gives: DIV late by the static error and vi moved by `-(Kvp / Kvi) Q_prop fref R`, with Q_prop the net charge of cp_prop there. The cp_prop enable transient is still there (vp moves by about -35 mV over the first four comparisons at tt_27c_1v80). Enabling the pumps from the operating point instead was tried at tt_27c_1v80 in the high mode and was worse. vp then averaged 0.5 V above vcm over the first reference cycle, and the error ran out to -460 ps.

With that start the same case reads 16.2 ps before the step against a static error of 13.6 ps. Over the six cases the loop is now 2.6 to 14.3 ps away from its static error when the step comes.
