Anchor search overshooting into a stalled tank
==============================================

The vco bench holds vreg with an .ic in each anchor and searches for the level at which the detector balances.
A plain secant from the resting level (0.570 V at tt) and 0.05 V below it read the flat part of the curve, where the tank is at its voltage limit (67.1 and 59.5 mV of detector error), and stepped to 0.130 V, where the tank barely ran (0.21 V of swing, -157 mV).
The search now takes its first step 0.15 V below rest and, once two levels bracket the balance, keeps each step inside the bracket, halving it when the secant lands outside.
