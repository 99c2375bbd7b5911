# bias: vcm from the bias current alone

vcm was first 100 uA into a 9 kohm res_high_po. The beta multiplier current is nearly flat over the corners (23.6 to 26.5 uA), but the resistor moves with the kit's corner and temperature, so vcm ran from 0.70 V (ff_m40c_1v89) to 1.09 V (ss_125c_1v71). vcm is now the VGS of a wide NMOS diode in weak inversion, which falls with temperature, plus 100 uA in 2.65 kohm, which rises. It measures 0.879 to 0.937 V.
