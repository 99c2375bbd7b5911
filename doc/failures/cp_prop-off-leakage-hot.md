# cp_prop and cp_int: enable switches leaking at 125 C

At the fast and hot crossing (ff, 125 C, 1.71 V, low R and C) cp_pulse missed both disabled-pump rows: vp moved 11.16 mV from vcm (limit 10 mV) and vi 2.70 mV (limit 2 mV). The previous cp_prop gave the same 11.08 and 2.69 mV there, so the new reference was not the cause. With en low, vp sat 5.5 mV above vcm, which is about 0.6 uA of leakage through the filter resistor, and vi rose by 0.64 mV in 0.22 us after the preset opened. Most of it came through the common source switches, which were nominal-VT PMOS at minimum length (W = 200 um in cp_prop, 40 um in cp_int).

Both switches and their replicas in the reference branches are now L = 0.5 um. The vp offset fell to 3.6 mV and the largest deviation to 8.74 mV, and vi to 2.01 mV, which still misses its 2 mV limit at that crossing. L = 1 um in cp_int gave the same 2.01 mV, so the rest of the vi drift comes from another path, which has not been found. At the three signoff corners the pump currents moved by at most 0.2% at 0.9 V and 0.6% at the ends of the vp range (cp_current), and the disabled deviations by at most 0.12 mV (cp_pulse).
