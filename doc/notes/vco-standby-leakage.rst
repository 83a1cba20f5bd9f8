Oscillator leaking onto vctrl in standby
========================================

In the first ``vco`` cell, en opened the foot of the bias ladder, and the replica feed resistor (RF) then pulled the varactor gates to VDD.
With the channels on vctrl, about 0.9 V stood across the varactor oxide, and the gate current flowed into vctrl: 5.0 nA at 0.575 V and 22.5 nA at 0.35 V at ff, 1.26 V and 125 °C.
The relock budget allows 1 nA on vctrl for every block together, because vctrl must droop less than about 4 mV over a 0.5 ms refresh interval.

In standby the varactor gates are now tied to vctrl, the channel potential, so no field stands across the oxide:

- a pmos (MPLAD) opens the ladder at its top, so vbn and the replica's source fall to ground and the nmos pairs stop;
- a pmos (MPF) cuts the replica feed;
- a pmos (MISO) separates the replica node vr from the gate bias node vg. In standby vr falls towards ground while vg follows vctrl, so the source of MISO is the vg side and its gate at VDD holds it 0.4 V or more beyond off;
- an nmos (MTIE) ties vg to vctrl. Running, its source is on vctrl and its gate at ground, 0.35 V or more below off.

The standby leakage bench (``benches/leak.sp``) holds the pump with en low and its bias on, the filter and the oscillator's control input on vctrl, and steps vctrl from a source through 0.35, 0.575 and 0.8 V, once up and once down.
It prints the largest current into vctrl.

=============  ===========  =======================  =================
vctrl          Whole deck   Deck without the pump    Run
=============  ===========  =======================  =================
0.35 V         0.734 nA     0.100 nA                 leak, fast 125 °C
0.575 V        0.319 nA     0.029 nA                 leak, fast 125 °C
0.8 V          0.032 nA     0.020 nA                 leak, fast 125 °C
=============  ===========  =======================  =================

The whole deck comes from ``signoff sim signoff/makfrac.toml leak --corner fast`` (schematic, ff, 1.26 V, 125 °C). The column without the pump is a hand run of the same deck with the pump removed.
The oscillator now contributes at most 0.1 nA, and the pump (0.63 nA at 0.35 V) the rest.

Note that a hand run of the same deck without the oscillator read 126 nA at the first point of the rising sweep and 290 nA at the first point of the falling sweep, while every later point agreed with the whole deck.
That first point is solved from the operating point alone, and it differed from the later points only at vz, 2.6 mV below vcp, while only C2 and the open preset switches sit on vz.
It is taken as a convergence fault of that operating point rather than a leak, but it has not been traced further.
The bench sweeps both ways and keeps the worst point, so such a point fails the row instead of passing unseen.
