# cp_int, cp_prop: output drift with the pump disabled

With en low and up and down still toggling, the switch nodes shuttle charge between the output and the park node. When the park node floated, vi moved by 10 mV in 0.23 us at ss_125c_1v71. Tying the park node to the output fixed that, but the follower then drove its own offset current into the output. With en low the follower tail is now switched off, its mirror gate is pulled to vdd so that no subthreshold current reaches the output, and the park node is tied to the output.
