# phase_window: transmission-gate XOR distorted the pulse

A transmission-gate XOR with minimum inverters on both inputs fed the ramp. At tt its output trailed UP by 225 ps and a 108 ps phase error left a 67 ps pulse with glitches, while at ff a 148 ps error gave a 177 ps pulse. The window threshold then followed the gate delays rather than the RC product. The XOR is gone: two series NMOS pairs (up with dn low, dn with up low) discharge the ramp directly, and two PMOS pairs restore it while up equals dn. Only one inverter delay per input remains in the path.
