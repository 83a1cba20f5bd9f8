Leakage on vcp with the pump disabled
=====================================

A hand DC sweep of vcp from 0.35 to 0.8 V at 125 °C with en low showed 5.1 nA at slow and 6.0 nA at tt (125 °C), against the specification's limit of 1 nA.
Most of it was the reverse current of the pmos drain junctions of the preset switches on vcp and vz, whose wells sat at vdd.
The rest came from the enable switch, whose inner node floated up to 1 V, and from the vpre input switch of the buffer.

The wells of the preset switches and of the buffer input switch now sit on the buffer output, which holds the vcp potential.
The pmos enable switch has its well on its inner node, and both inner nodes are parked on the buffer output while en is low.
The vpre input switch is 4 µm long.
With the bias on, the sweep now gives at most 0.13 nA at slow, 0.25 nA at tt (125 °C) and 0.63 nA at ff, 1.26 V and 125 °C.
With the bias off, vpre first sat at 0 V and pulled on vcp through the buffer input switches, so the vpre selector in ``bias`` now opens all three switches while en is low.
Even so, the buffer no longer holds the switch wells, and the same sweep gives up to 1.6 nA at slow and 3.0 nA at ff, 1.14 V and 125 °C, so the bias must stay enabled while the pump waits in standby.

Since the enable gate replaced the two series switches (note "Static charge from the pump's enable switches"), the pmos of that gate keeps its well on the gate's inner node sw, and sw is the one node parked on the buffer output.
With that gate the leak bench gives 0.736 nA at ff, 1.26 V and 125 °C on the extracted pump (``runs/pump_charge.txt``).
