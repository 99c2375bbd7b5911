# settle bench: model misses the run on a 20 ps step

With the 20 ps step added to the settle bench (commit aeb9222), step_tb is 21.6 to 28.2% away from the transistor run over the 24 cycles after the step, against 20%, in both modes at every corner. The same runs agree within 5.2 to 7.9% on the 300 ps step.

Two causes were found in the runs:

- The tspc_div2 that makes clk_ctl loads REF, so alternate REF edges at the PFD sit 1.7 to 1.9 ps either side of their mean. On a 20 ps step this is a large share of the response, and step_tb's reference has no such part. With it removed from the run the error is 10.1 to 14.6%.
- The run overshoots by 4.6 to 8.9 ps and the model by 2.3 to 5.1 ps, with the first crossing within 3 ns of each other. The PFD and pumps deliver 2.9 to 3.6 times their DC charge per picosecond near lock, and the model's charge tables carry that gain only in part.

Not fixed. The high_small_step_agreement and low_small_step_agreement rows stay in `signoff/pending` with these figures until the front end is repaired and the model is fitted again. The bench prints `MODE_ref_alternation_ps` and `MODE_small_step_error_without_alternation_pct` for reading, so the two causes can be told apart in every run.
