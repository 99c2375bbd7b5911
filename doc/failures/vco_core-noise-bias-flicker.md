# vco_core: bias flicker frequency-modulates the oscillator

The first noise budget estimated 5.97 ps of integrated jitter at 4.80 GHz and 5.98 ps at 2.40 GHz (tt_27c_1v80), four times the specification's 1.5 ps. The free-running oscillator read -72.9 dBc/Hz at 1 MHz, and 99% of it was control-node FM. The tail gates and the varactor references were biased straight from small devices with no filtering:

- The tail gates hung on the 2/0.25 input diode (M12), which the tails mirror 156 times. Its flicker and the bias cell's current noise moved the tail current, and with it the swing and the carrier.
- The ladder current came from a 2/0.25 mirror (M38) and an 8/0.5 PMOS diode (M37), mirrored 16 times into var_g1 and var_g2. Those two nodes bias all 16 tuning varactor gates.

The fix places RC low-pass filters behind the noisy devices, built from res_xhigh_po_0p35 and MIM capacitors (about 11 pF in all):

- The tail bias goes through 4.0 Mohm to 4.4 pF (bias_f), with a corner near 9 kHz.
- The gate of the ladder's PMOS source goes through 4.0 Mohm to 4.4 pF returned to vdd (mirror_f).
- The gate of the vi_shift sink goes through 2.0 Mohm to 1.1 pF (sink_f).

Each filter is bypassed by a small switch while en is low, so it settles during the controller's BIAS and PRESET states. A filtered tail node cannot charge the tail gates at enable. Shared with 0.9 pF of tail gates, the held node fell by about 125 mV and was still 7 mV low when its bypass opened 90 ns later. The carrier then settled 0.56% high and would have crept back over about 20 us, during the band search. The tail gates now charge from the diode for the first 90 ns after en rises (M13, M67) and then move to bias_f (M64, M68), which has held its value throughout. A PMOS bypass on mirror_f barely conducted at 0.64 V, and the kick from var_g2 at enable left mirror_f 2.2 mV high. An NMOS bypass held on for the same 90 ns fixed that.

With the fix the budget gives 0.84 ps at 4.80 GHz and 0.69 ps at 2.40 GHz at tt_27c_1v80, with the tail path now taken from a measured push. The oscillator reads -95.5 dBc/Hz at 1 MHz, and what remains of its noise is the thermal noise of the varactor gate resistors and the tails' own flicker. The filter resistor and vcm now dominate (0.61 ps).

The tank rows read as before at the three corners. In the start-up bench the tail gates sit about 7 mV lower in oscillation than when the diode drove them (scratch enable run at tt_27c_1v80), because the ripple they pick up through the tails' drain capacitance is rectified differently by the switches into bias_f. The settled carrier at vi = vcm is higher than before by 0.27 to 0.49% at tt_27c_1v80, 0.04 to 0.08% at ss_125c_1v71 and 0.50 to 0.84% at ff_m40c_1v89 (code 7 of the high mode at ff now settles at 4.659 GHz, above 4.65 GHz), so the band rows must be judged on the fitted tuning curves. The settling times are up to 9 ns longer and at most 109 ns.
