C2 switch leakage
=================

The C2 switch must pass vz from 0.35 to 0.8 V at 1.14 V, where neither an nmos nor a pmos alone conducts near mid-rail at slow, so it is a transmission gate.
Its on-resistance adds to R2 and its junctions leak onto the C2 plate and vz.
An nmos of 40 µm and a pmos of 80 µm gave at most 163 Ω at slow, but the pmos drain junctions, whose well sits at vdd, leaked about 12 nA at ff, 1.26 V and 125 °C, far over the 1 nA that vctrl may lose in standby.
A pmos body tied to vz removed that leakage while the switch is on, but with the switch open and C2 held 0.38 V above vz the C2-side junction is forward biased and drew 60 nA from C2.
Back-to-back pmos devices, each with its well on its outer terminal, avoid the forward junction, but their wells leak to the substrate about as much (1.3 nA with the kit's dantenna diode standing in for each well).

The switch is therefore an nmos of 40 µm (8 fingers) and a pmos of 10 µm (2 fingers) with its well at vdd, and its leakage is listed against the budget:

======================================  =============  ==========  ============
Case                                    ff 1.26 V      slow        tt
                                        125 °C         125 °C      27 °C
======================================  =============  ==========  ============
On, vz and C2 at 0.575 V (nA)           1.78           1.09        0.014
Off, C2 at 0.78 V, vz at 0.4 V (nA)     0.47           0.35        0.007
Off, C2 at 0.4 V, vz at 0.78 V (nA)     0.99           0.71        0.003
======================================  =============  ==========  ============

On, the switch alone exceeds the 1 nA standby budget of vctrl at ff, 1.26 V and 125 °C and at slow.
Open, it loses at most 1 nA from C2, about 0.3 mV over the 30 µs of a refresh's counts.
The leakage figures are hand DC runs of the switch and its inverter with the sign-off corner libraries (schematic).
