# div_buffer: offset against gain and silence

The first sizing (8 um and 5 um input devices, 600 ohm loads) had an input offset near 100 mV and a gain of only 1.35. With the smallest tank swing (0.15 V peak per side) the output was too asymmetric to clock the CML cell. We then tried 11 um and 8.5 um devices with 800 ohm loads. The offset dropped to 28 to 37 mV, but the output at rest was only 62 mV at ff_m40c_1v89, and the CML cell oscillated by itself there (10 fb edges in 100 ns with the tank silent).

With 12 um and 8 um devices the offset is 44 to 58 mV over corners, the output at rest is 97 to 131 mV, and div_silent sees no fb edge with the tank silent or with 5 mV of residual signal, while the 0.15 V swing still divides correctly.
