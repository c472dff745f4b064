* first integrator with the real bias, the dac held at the reset pattern and its next stages,
* shared by the first-integrator benches; each deck gives the sources and the dc path across C1

Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias

* sensor, 1 kOhm each side
Rinp inp_source INP 1k
Rinn inn_source INN 1k

* first integrator; the 0 V sources read the transconductor's output current
xgm INP INN gmp gmn vcmvg ib_gm VDD 0 gm_input
Vgmp gmp vgp 0
Vgmn gmn vgn 0
xota vgp vgn x1p x1n vcm ib_ota VDD 0 ota1

* dac held at the reset pattern q = 1, 0, 1, 0, a high gate on VDD as the delay chain drives it;
* a deck moves it to another state by altering these gains, qb always the complement of q
Eq0 q0 0 VDD 0 1
Eq1 q1 0 VDD 0 0
Eq2 q2 0 VDD 0 1
Eq3 q3 0 VDD 0 0
Eqb0 qb0 0 VDD 0 0
Eqb1 qb1 0 VDD 0 1
Eqb2 qb2 0 VDD 0 0
Eqb3 qb3 0 VDD 0 1
xsw q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn VDD 0 dac_switches
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD 0 dac_array

* next stages on x1
xgm2 x1p x1n x2p x2n vcm ib_gm2 VDD 0 gm2
xsum x1p x1n x2p x2n yp yn 0 summer
