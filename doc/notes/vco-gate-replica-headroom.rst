Varactor gate replica at the supply at slow-cold
================================================

The varactor gate bias ``vg`` comes from a diode-connected replica (MREP, 2u by 0.35u) whose source sits on the ladder tap at 0.62 VDD and whose drain is fed from VDD through 10 kΩ.
At every corner but slow-cold it runs a few µA and sits 40 to 73 mV below VDD.
At slow-cold it would need more than VDD, so it carries 0.55 µA and sits 5.6 mV below VDD.

================  ===========  ============================  ===========================
Condition         VDD (V)      Replica as drawn, ``vr`` (V)  Replica on 4 µA, ``vr`` (V)
================  ===========  ============================  ===========================
tt, 27 °C         1.20         1.1604                        1.168
ss, 125 °C        1.14         1.1002                        1.120
ff, -40 °C        1.26         1.2102                        1.196
ss, -40 °C        1.14         1.1344                        1.215
ff, 125 °C        1.14         1.0667                        1.020
================  ===========  ============================  ===========================

The third column is the operating point of the vco bench's deck, the fourth a hand run of MREP alone on an ideal 4 µA with its source at 0.62 VDD (schematic, under 1 s each).

Headroom for the replica cannot be had without moving the C-V step.
A current feed needs its own drain-source voltage below VDD, but at tt the replica already sits only 40 mV from VDD, which no saturated current source leaves.
A lower tap lowers ``vg`` at every corner by as much as it gives at slow-cold, and slow-cold needs about 75 mV more than VDD at 4 µA.
Any bias that keeps ``vg`` where it is at tt, slow and fast, and so keeps the step centred there, asks for 1.215 V at slow-cold, because slow-cold differs from slow only in temperature and the replica is meant to follow the threshold over temperature.

At slow-cold the replica therefore stays at the supply, and the step lies about 80 mV lower in vctrl than a free replica would put it.
The band edges and overlap at slow-cold have no bench figure yet, because the vco bench stops there on its start state.
The hand runs in note "Oscillator start state unsettled at slow-cold" show that this is not what made the start state drift.
