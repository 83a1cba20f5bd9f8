Tap vias without metal enclosure
================================

The well and substrate taps were first drawn with via1 exactly as wide and as long as their contact strip, with no metal of their own.
The kit's DRC deck then found V1.c (2092 cuts), V1.c1 (1046), M1.c1 (110) and M2.c1 (51) on the taps, because Magic places each cut 0.005 µm inside the drawn via, where the deck asks for 0.01 µm of metal1 and 0.05 µm of metal at the ends.
The same run found M3.d (metal3 area under 0.144 µm²) on four tracks that carry a single terminal and no trunk, each only 0.3 µm long.

Each tap now has metal1 0.05 µm wider than its via1 on each side and metal1 and metal2 that run 0.05 µm or more past the ends of the via.
Every track is at least 0.6 µm long.
The next DRC run of ``signoff/cp.toml`` passed.
