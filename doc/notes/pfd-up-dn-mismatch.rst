Up and dn pulses unequal with aligned inputs
============================================

With ref and div aligned, the pfd check deck gave dn pulses 13 ps (tt) to 18 ps (slow) longer than up pulses, which is a static phase offset in lock.
The reset detector was a plain two-input NAND, and uq drove the top of its nmos stack while dq drove the bottom.
The two inputs therefore saw different gate loads and Miller charge, and uq rose later than dq.

The detector now has two mirrored stacks of half width, one with each input on top.
The same deck then gave up and dn within 2.7 ps (tt), 3.7 ps (slow) and 1.8 ps (fast) of each other.
The rest comes from the pump's switch gates, which load up and upb with pmos and dn and dnb with nmos devices.
