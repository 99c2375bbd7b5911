# lock bench: pumps enabled before the divider ran

With the pumps enabled at t = 0, the first reference edges came about 7 ns before the divider's first output edge. UP stayed high all that time, vp went to 1.75 V and vi moved 30 mV before the loop had compared a single pair of edges. The run then started from a 220 ps error of the wrong sign instead of the intended 300 ps.

The pumps are now enabled at 20 ns, after the divider's first edges, as the controller does in CLOSE. The reference delay is placed so that the third DIV edge is 300 ps late.
