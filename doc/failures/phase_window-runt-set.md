# phase_window: runt set pulse

The first ramp was restored by a minimum-length PMOS as soon as the phase-error pulse ended. For a 250 ps offset the ramp just crossed the threshold before it was restored, so the detector output peaked at 0.8 V and the latch never set. The restore devices are now 0.42/0.5 in series, which holds the ramp low for a few hundred picoseconds after the pulse and gives the latch a full set pulse. The ramp resistor was set afterwards for a threshold near 100 ps at tt.
