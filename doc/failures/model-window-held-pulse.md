# Phase window model: a pulse that never ends was flagged once

The first phase window model raised out_of_window once for each UP xor DN pulse longer than window_s. When the tank was silenced in lock, fb stopped and UP stayed high for good, so the model flagged one violation, the controller dropped lock, and after 64 clean clk_ctl cycles lock came back with a dead oscillator (tank_stops_locked, lock high again at 16.5 us, and the ratio assertion fired).

The model now raises the flag again at every clk_ctl edge while the pulse is still high and older than window_s, as a level-sensitive window circuit would. Lock stays low with the tank dead.
