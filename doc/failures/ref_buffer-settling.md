# ref_buffer: inverted output and slow bias settling

The first ref_buffer had three inverters after the coupling capacitor, so out was inverted and the PFD compared the falling edge of the reference. It also settled slowly. The operating point leaves the coupled node at the trip point with the source low, so the node starts about 0.8 V from its settled level. The falling delay then drifted from 410 ps to 210 ps over the first 40 ns. The buffer now has two inverters. The bench starts the reference source at mid-supply so that the coupling capacitor starts near its settled charge, and the remaining drift between cycles 3 and 26 is below 10 ps.
