# div_buffer: built-in offset lost with the tank at vdd

The first div_buffer took its rest offset from a 12 um and 8 um input pair on a DC-coupled tank. In the start-up bench the tail of the oscillator is then disabled, the tank floats up to vdd (1.81 V at tt), and the pair's gates sit 0.7 V above the output common mode. The input devices then ran in triode, the rest output fell to 66 mV with 13 mV of ripple on ck_p, and the CML cell and its converter toggled by themselves. tail_off_count read 151 at tt_27c_1v80 and 208 at ff_m40c_1v89.

The inputs are now AC-coupled through 150 fF MIM capacitors, and the gates are biased through 20 kohm from two taps on a resistor string that carries the cell's own 25 uA. The gates sit near 1.0 V, 57 mV apart at tt, whatever the tank's DC level, so the rest output no longer depends on it. The pair is matched at 12 um on both sides.
