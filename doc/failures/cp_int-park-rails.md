# cp_int: charge sharing from rail-parked switch nodes

The first cp_int steered its idle currents to the rails, the source through a PMOS to vss and the sink through an NMOS from vdd. The source drain then waited near 0.6 V and the sink drain near 1.1 V, and each pulse shared their charge with vi. cp_pulse gave -1.56 fC a cycle at tt, a -26 ps offset, with the static currents matched to 0.2%. Both dummy switches now steer into one park node, which a follower holds at vi, so the switch nodes wait at the output voltage. The offset is now within about 2 ps at all three corners.
