* Coil models for the dual-resonant tank

* Each winding is a pi model: L0 and R0 in series with a skin-effect branch
* (R1 parallel L1), oxide capacitance to substrate at both ends and a small
* interwinding capacitance. R0, R1 and L1 scale with 1/coil_q. kdc and kskin
* are fitted per coil so that the quality factor equals coil_q at 2.4 GHz and
* at 4.8 GHz within 3% in its place in the tank, while the low-frequency
* inductance stays at lval. Oxide capacitance is 6 fF per nH, scaled by
* coil_cox, over 30 ohm of substrate.

.param coil_w1 = '2*3.14159265*2.4e9'
.param coil_wskin = '2*3.14159265*5.0e9'

* Shared coil L_S, one per side from tank A to tank B
.subckt coil_shared p n sub lval=7.4n kdc=0.0522 kskin=0.1736
.param rskin = 'kskin*coil_w1*lval*11/coil_q'
.param lskin = 'rskin/coil_wskin'
.param cox = '6f*lval/1n*coil_cox'
l0 p x1 'lval-lskin'
r0 x1 x2 'kdc*coil_w1*lval*11/coil_q'
r1 x2 n 'rskin'
l1 x2 n 'lskin'
cox1 p s1 'cox/2'
cox2 n s2 'cox/2'
rsub1 s1 sub 30
rsub2 s2 sub 30
cwind p n '1f*lval/1n'
.ends coil_shared

* Mode transformer: primary L_A across tank A, secondary L_2 across the
* switching varactor. The coupling sits on the L0 parts and is raised so that
* the effective k is 0.6 between the carriers, where L1 is half shunted.
.subckt coil_transformer a_p a_n sec_p sec_n sub lprim=5.4n lsec=5.4n kdc=0.0411 kskin=0.2472
.param rskinp = 'kskin*coil_w1*lprim*11/coil_q'
.param rskins = 'kskin*coil_w1*lsec*11/coil_q'
.param lskinp = 'rskinp/coil_wskin'
.param lskins = 'rskins/coil_wskin'
.param coxp = '6f*lprim/1n*coil_cox'
.param coxs = '6f*lsec/1n*coil_cox'
.param kspice = '0.6*sqrt((lprim-lskinp/2)*(lsec-lskins/2)/((lprim-lskinp)*(lsec-lskins)))'

* primary
lp0 a_p xp1 'lprim-lskinp'
rp0 xp1 xp2 'kdc*coil_w1*lprim*11/coil_q'
rp1 xp2 a_n 'rskinp'
lp1 xp2 a_n 'lskinp'
coxp1 a_p sp1 'coxp/2'
coxp2 a_n sp2 'coxp/2'
rsubp1 sp1 sub 30
rsubp2 sp2 sub 30
cwindp a_p a_n '1f*lprim/1n'

* secondary
ls0 sec_p xs1 'lsec-lskins'
rs0 xs1 xs2 'kdc*coil_w1*lsec*11/coil_q'
rs1 xs2 sec_n 'rskins'
ls1 xs2 sec_n 'lskins'
coxs1 sec_p ss1 'coxs/2'
coxs2 sec_n ss2 'coxs/2'
rsubs1 ss1 sub 30
rsubs2 ss2 sub 30
cwinds sec_p sec_n '1f*lsec/1n'

kmode lp0 ls0 'kspice'
.ends coil_transformer
