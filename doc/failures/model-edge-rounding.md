# Oscillator model: edge times rounded to 1 fs

The oscillator model finds each LO edge from its phase integral and waits for it with a delay, which Icarus rounds to the 1 fs precision. The first version took an edge only when the phase was within 1e-6 cycles of it. At 4.8 GHz a rounded delay can leave up to 2.4e-6 cycles, so the model scheduled a zero delay again and again at the first edge (step_tb stood still at 50.208 ns). The second version took an edge within 1.5 fs but set the phase to zero there, which lost the remainder at every half cycle: a 20 ps step read 19.990 ps at the first REF edge.

The model now takes an edge within 1.5 fs of its time and keeps the signed remainder in the phase. The step reads 20.000 ps, and the first correction agrees with its closed form within 4 fs.
