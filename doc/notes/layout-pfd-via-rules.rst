Via enclosure and metal area in the first detector layout
=========================================================

The first DRC run of the drawn ``pfd`` found 590 errors in eleven rules.
Most were endcap rules (M2.c1, M3.c1, M4.c1, V1.c1, V2.c1, V3.c1), because every metal stub and track ended flush with its 0.2 µm via.
The rest were small pads under the minimum metal area (M1.d, M2.d, M3.d), the 0.3 µm devices, whose contact strips are shorter than a via, and M2.b, where each drain via sat 0.195 µm from the M2 pad of its own gate contact.

Metal now runs 0.1 µm past the edge of each via along its direction, the stacked pads are at least 0.15 µm², a Metal1 pad covers every strip via, and the drain via is placed 0.5 µm from the gate contact.
The next DRC run was clean.
