* Tank coil

* Pi model of the differential inductor. L1 is 1.0 nH from la to lb, and R1
* is its series loss. Each end carries 50 fF of oxide capacitance to the
* substrate through 300 ohm of substrate resistance. R1 = 1.935 ohm sets the
* differential Q, Im(Z)/Re(Z) between la and lb with sub at ground, to 10.0
* at 3.2 GHz. The same network gives Q = 9.2 at 2.9 GHz and 10.8 at 3.5 GHz,
* and an effective inductance of 1.009 nH at 3.2 GHz.

* The coil is a model of a drawn spiral, kept outside the vco cell. R1 carries
* the top metal's temperature coefficient of 3.5e-3 per K about 27 C, so Q is
* about 13.1 at -40 C and 7.4 at 125 C. L and the oxide network carry no
* corner or temperature dependence.

.subckt coil la lb sub
L1 la mid 1.0n
R1 mid lb 1.935 tc1=3.5e-3
C1 la oxa 50f
R2 oxa sub 300
C2 lb oxb 50f
R3 oxb sub 300
.ends coil
