# controller: gray decode in the search decision path

The gray-to-binary conversion of the synchronised count fed the subtraction, the comparisons of CHECK and the next-state logic in one clock cycle. An OpenSTA run of the Yosys netlist with the ss_100C_1v60 library, ideal clocks and no wire load left 0.79 ns of setup slack at 75 MHz, too little for the flow's 5% derate, its clock tree and its wires.

The binary count is now registered (count_now) before the subtraction. The same run then gave 2.38 ns of slack. The extra cycle of latency is part of COUNT_LATENCY (controller-count-latency.md).
