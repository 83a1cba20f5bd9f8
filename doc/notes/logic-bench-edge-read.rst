Logic bench reads on an edge
============================

The closed-loop testbench reads the logic's controls at fixed boundaries.
Two faults came from reads made in the same time step as an edge, before the flops had taken it.

A divider edge that fell on a boundary to the picosecond left P at its old value in the read.
``cold_start_middle`` reported 2 of 15,140 divider edges whose P differed from the reference modulator.
The testbench now waits 1 ps after such an edge before it reads.

When the oscillator enable rose at the end of an idle period, the new plant was built from controls read at that edge, which still showed the oscillator off.
The testbench then idled again while the refresh ran, and ``band_floor`` failed with "no refresh within 600 us".
The plant is now built 1 ps after the edge, with its time 0 on the edge.
