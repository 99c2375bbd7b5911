# cp_int: series enable gate at the output

The first enable was a transmission gate in series with vi, so that en low isolated vi. At 60 uA it dropped 140 mV at vi = 0.9 V, which the replica did not see, and the up and down currents differed by 3.7% at 0.9 V and 5.1% at 1.3 V (tt). The gate was removed. With en low the main source and sink gates are now switched off and the park node is tied to vi, so the floating switch nodes carry no charge.
