# model: loop rows built on the DC pump currents

The model bench took Ip and Ii for the bandwidth and margin rows from its DC pump tables, with cp_prop measured at 2'b10 only and scaled to the controller's trim by a ratio table from one tt run. Near lock the front end and pumps deliver far more charge per picosecond of error than the DC current. The settle bench's transfer run had shown 2.6 to 3.1 times at tt, so the rows described a loop that the chip does not run (design review G1 and G6).

The model bench now measures cp_prop at every trim that the controller uses and makes one transfer run a trim. The loop rows take the incremental charge slopes within 20 ps of the static error in place of Ip and Ii, and the SV pump model applies the same slopes near lock. On the present cells the slopes are 3.2 to 3.6 times the DC currents at every corner. The loop then reads 8.8 to 12.5 MHz with 38 to 50 degrees, against 3.2 to 3.8 MHz and at least 58 degrees from the DC currents (model bench at the three corners, commits 8f56373 and 4c6b013). The new row charge_slope_ratio holds the slope over the DC current to at most 1.3 and stays pending until the front end is repaired.
