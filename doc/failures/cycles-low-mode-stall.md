# cycles bench: low-mode calibration crawled after a stop at 69 ns

With the first reading after 15 ns of settling and 12 ns after each vi step, the low-mode calibration stopped for its second reading at 69 ns and, once resumed, made no visible progress: at ss_125c_1v71 and ff_m40c_1v89 (a vi step to the secant estimate) and at tt_27c_1v80 (a code step) it had not reached the next stop, 32.5 ns later, after 8 to 15 CPU-minutes. A debug run at ss with a progress line at every stop showed the resume and no further stop. The same deck with 30 ns and 16 ns of settling (stops at 51.5, 88 and 124.5 ns) ran through, as the high mode did with the short times.

The cause inside ngspice was not traced. The low mode keeps 30 and 16 ns, the high mode 15 and 12 ns, and every stop prints its stage and next stop time in the log, so a crawl shows where it began.
