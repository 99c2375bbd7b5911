# Pump bench: pumps enabled from the operating point

The first pump bench had en_pump high from the operating point. The PFD's state at the operating point is arbitrary, and there it held UP on for the first cycle. cp_prop pushed vp to 1.7 V and, through R, vcm to 1.14 V, and cp_int took 95 fC in one cycle. The charge per cycle was still moving by several picoseconds' worth after 100 ns, and the park and switch nodes of cp_int took five cycles to recover. The pumps are now enabled 1.5 reference cycles after the first edge, between edges, as the controller does in CLOSE, and the operating point leaves vp at vcm.
