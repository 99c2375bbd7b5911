# cp_prop: narrower common switches left the loop deck without an operating point

With the new trim steps (21, 7 and 25 units of 5 uA) the common source and sink switches were first narrowed with the current, to W = 144 um (MS4) and 29 um (MS3), so that their replicas in the reference branch sat at the same current density at trim 2'b10 as before. cp_current and cp_pulse ran normally with them. The lock and cycles benches at tt_27c_1v80 then stopped after 33 CPU-seconds with "no operating point with the core biased in four tries": gmin and source stepping failed at the table vi and at each of the three shifted gate levels, and ngspice's transient fallback left the core's tail bias 0.47 V off ibias with the tank at 1.74 V (doc/failures/lock-core-operating-point.md).

The switches are back at W = 200 um and 40 um. With them the same deck solves at the second shifted level (-3 mV), and the old cell solves at the first try, in a copy of the lock deck that stops after the operating point check. The price is the up/down balance at the low codes, because the replicas now match the switches' drop at 320 uA only. At vp = 0.9 V the up current is 2.2% above the down current at trim 2'b10 and 5.5% above it at 2'b01 (tt_27c_1v80, cp_current), against -0.8% before at 2'b10. That mismatch only moves the rest level of vp.

The margin left is thin. In the runs with the present cell the lock bench solved at the third try at tt_27c_1v80 and at the first at ss_125c_1v71. The cycles bench's high-mode runs solved at the third try at tt and only at the fourth and last at ff_m40c_1v89, and its other runs at the first. Two more shifted levels (-6 and +9 mV) did not rescue the narrowed-switch cell, and neither did `option itl1=500`, nor that with 50 gmin and source steps, all tried on the copy of the lock deck. The bench therefore keeps four tries. A start that does not depend on Newton's luck (the filter's own preset path, or a converged state saved and loaded) is still needed.
