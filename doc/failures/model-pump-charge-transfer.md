# model: PFD and pump charge taken as current times pulse width

The model delivered `I_up t_up - I_dn t_dn` per comparison, with an ideal PFD whose pulses start at the REF and DIV edges. On the settle bench's phase step the model then missed the transistor loop by 27.6% (high) and 23.6% (low) at tt_27c_1v80 and by up to 37.6% at ss_125c_1v71. The transistor loop settled to +7 to +22 ps where the model settled to zero, and it rang more.

A transfer run of the transistor front end with vp and vi held (settle bench, tt_27c_1v80, high mode) shows why. The net charge per comparison is not the DC current times the error:

- REF reaches UP about 204 ps after its edge and DIV reaches DN about 178 ps after its own, so cp_int nets no charge at e = +14.3 ps rather than at zero.
- Within about 20 ps of that point the charge rises 2.9 times faster than Ii e (cp_int) and Ip e (cp_prop). Beyond 150 ps the slope is back to the DC current.
- At the static error cp_prop still delivers -5.8 fC per comparison, which holds vp 11 mV below its rest level in lock.

The settling run made before this change agreed with it. Its error averaged 14.4 ps over the last ten cycles, and vi ended 6.5 mV above the fitted vi0, where the transfer run predicts 6.9 mV.

The settle bench now writes the measured charge, less what the current tables and the ideal PFD give, as the qp and qi tables of the parameter file. The pump models deliver that excess as one packet per comparison, and step_tb starts from the lock state that the tables give. step_tb with the tables, run against the records of that earlier settling run, gave 11.1% (high) and 8.1% (low) at tt_27c_1v80. The bench as it stands reads 8.5% and 5.0%.
