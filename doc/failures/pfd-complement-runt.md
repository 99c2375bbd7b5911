# pfd: complement output runt and edge skew

With the complement taken through a transmission gate from the same node that fed the true path, that node carried the transmission gate, the complement inverter and the next true-path inverter. At zero offset dnb fell only to 0.54 V and upb rose 45 ps before up fell. Each dynamic node now drives a second, matched buffer for the complement path, and the last inverters of the two paths are sized against each other. The worst edge skew is now 17 ps over the three corners.
