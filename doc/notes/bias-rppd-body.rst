Floating rppd body in a leaf subcircuit
=======================================

With the rppd body left at ``sub!``, the first run of the pump bench stopped in its operating point with a singular matrix at ``xbias.sub!`` and ``xcp.sub!``.
Inside a subcircuit ``sub!`` is a local node that nothing drives, because the netlist has no ``.global`` for it.

Every rppd in ``bias`` and ``cp`` now has ``body=vss``, which ties the resistor body to the block's own vss port, the substrate potential it has on silicon.
The pump bench then ran at every corner.
