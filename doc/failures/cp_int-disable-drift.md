# cp_int, cp_prop: output drift with the pump disabled

With en low and up and down still toggling, the switch nodes shuttle charge between the output and the park node. When the park node floated with the follower off, vi moved by 10 mV in 0.23 us at ss_125c_1v71. Tying the park node to the output fixed that at the three corners, but the follower's lvt mirror then leaked into the output at ff, 125 C and 1.71 V, and vi moved by 2.8 mV in 0.22 us. The follower now stays on while en is low and the tie is gone. The park node then tracks the output within the follower's offset, so each pulse moves almost no charge, and the same crossing gives 0.64 mV.
