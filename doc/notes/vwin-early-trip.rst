Early trip of the above comparator when hot
===========================================

The first hysteresis switch of the ``above`` comparator took its gate from xa, the output of the second stage.
In hand transients of the block alone, on ramps of 1 mV/µs with ideal level sources, ``above`` asserted 2.3 mV below vhi at slow and 5.6 mV below at ff, 1.26 V and 125 °C.
xa leaves ground slowly as vctrl nears vhi, and the switch began to conduct once xa passed its threshold of about 0.2 V when hot, well before the inverter after xa switched.
The hysteresis current then pulled oa down and set off the flag early.
A DC sweep with the switch held off placed the trip within 0.3 mV of vhi, which ruled out gain and mirror offset.

Each switch is now driven from a node with full swing and sharp edges: ``above`` itself for the nmos switch and the second inverter after xb for the pmos switch.
The hysteresis then engages only once the flag has switched.
The same ramps gave asserting trips within 0.9 mV of the level at tt, slow and fast and at the crossings ss, 1.14 V, -40 °C and ff, 1.26 V, 125 °C.
