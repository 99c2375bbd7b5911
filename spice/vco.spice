* Oscillator: vco_core with its coils and wire loads

.subckt vco a_p a_n b_p b_n vp vi band0 band1 band2 mode en ibias vdd vss
xcore a_p a_n b_p b_n sec_p sec_n vp vi band0 band1 band2 mode en ibias vdd vss vco_core

* COILS
xmode a_p a_n sec_p sec_n vss coil_transformer lprim=4.0n lsec=5.4n
xshared_p a_p b_p vss coil_shared lval=7.4n
xshared_n a_n b_n vss coil_shared lval=7.4n

* WIRE ESTIMATES
cwire_ap a_p vss 12f
cwire_an a_n vss 12f
cwire_bp b_p vss 6f
cwire_bn b_n vss 6f
cwire_sp sec_p vss 6f
cwire_sn sec_n vss 6f
.ends vco
