# bias: core current at the temperature crossings

The beta multiplier gives 23.6 to 26.5 uA at the three signoff corners, but run once at the crossings it gives 15.2 uA at ss, -40 C and 40.6 uA at ff, 125 C, 1.71 V. At each process corner the current rises with temperature, and the signoff corners pair slow process with heat and fast process with cold, which hides it. A res_high_po from the NMOS diode gate to vss (VGS over R, 20 to 160 kohm) was tried to add a falling term. At 20 and 40 kohm it overcorrected the temperature slope and widened the process spread (20 to 39 uA), and at 80 kohm and above the core settled at 3 to 17 uA, so the start-up release also needs rework. The cell stays without that resistor, and the spread is listed as open in the block notes.
