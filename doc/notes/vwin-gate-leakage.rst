Gate leakage of vwin on vctrl
=============================

The first ``vwin`` had a thin-oxide pmos pair for ``below`` and, while en was low, parked the tail and both drains of the nmos pair for ``above`` at vdd.
A hand DC sweep of vctrl from 0.3 to 0.9 V at ff, 1.26 V and 125 °C, with vlo and vhi from ideal sources, drew up to 35 pA into vctrl with en high and up to 31 pA with en low.
The thin-oxide pmos leaked while vctrl lay below vlo, and the parked nmos leaked through its gate overlaps with 0.4 to 0.9 V across them.

The pair for ``below`` is now a thick-oxide pmos (sg13_hv_pmos), which has no gate current in the kit's model.
Its threshold still leaves 0.24 V across the tail at ss, 1.14 V and -40 °C with vctrl at vlo.
While en is low, the tail of the nmos pair is no longer parked, so it settles one threshold below vhi as it does when enabled.
The same sweep now gives at most 17 pA at 0.3 V and 14 pA between 0.35 and 0.85 V, with en high or low.
The thin-oxide nmos pair stays, because a thick-oxide pair leaves no headroom for the tail at 0.71 V.
