# tspc_div23: charge sharing into the first stage

The first stage had its clock PMOS at the supply and the logic PMOS network below it. The flop's own tb output feeds that network, and tb falls just after the rising clock edge. The tb PMOS then turned on while the clock PMOS was off, the charged internal node shared onto x1, and x1 rose from 0 to about 0.86 V during the high phase. That partly discharged the dynamic y1 node, and the output fell in mid-cycle. It showed up in the third and fourth cells, whose clock was at 0.6 GHz.

The clock PMOS now sits next to x1, so the logic network cannot reach x1 while the clock is high. The same order is used in the M flop, in tspc_div2 and in the mod_out flop of cml_div23.
