Off-branch buffer losing gain at high vcp
=========================================

The first buffer had 4 µm by 1 µm pmos loads on its n pair.
At vcp 0.8 V and 1.14 V the loads needed about 0.55 V, which left the n pair in triode while the p pair was already off.
A hand DC sweep of vcp at slow showed the buffer output 24 mV below vcp at 0.8 V and 41 mV below at 0.85 V.

The loads became 32 µm by 1 µm, the nmos mirrors 8 µm by 4 µm, and the output mirrors took a ratio of 4.
The same sweep now stays within -4.0 to +5.2 mV over vcp 0.35 to 0.8 V at tt, slow and fast.
What remains is mostly a gain error of about 2 %, which the low output resistance of the kit's nmos sets.
