Gate contacts too close to the source and drain
===============================================

The first layout used the generator's gate contact with its via1 and metal2 pad, at the bottom of each device.
The kit's DRC deck found two faults there (``signoff run signoff/cp.toml --only drc,lvs``):

* M2.b (36 places): on the 0.5 µm wide nmos the gate's metal2 pad lies 0.195 µm from the corner of the drain's via1 column, against 0.21 µm.
* M1.b (14 places): on multi-finger devices the metal1 of adjacent fingers' gate contacts lies 0.08 µm apart, against 0.18 µm.

The devices are now generated without gate vias.
A metal1 strap joins the gate contacts of all fingers of a device, and a metal1 tab takes it 0.65 µm below the row, where the via1 to the gate's metal2 lead sits clear of every drain and source.
The same run then passed M1.b and M2.b.
