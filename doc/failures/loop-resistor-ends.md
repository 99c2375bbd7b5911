# Loop filter: resistor short by its end resistance

The first res_high_po_1p41 length (41.25 um, from the sheet and contact values in the kit's model card) gave 9.78 kohm in loop_behav_filter at tt, because the model's voltage terms and end resistance add up differently from the hand sum. The length is now 42.22 um, which measures 10.00 kohm.
