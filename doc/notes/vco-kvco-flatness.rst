Oscillator gain peaked over the control range
=============================================

The first varactors had their gates AC-coupled to one tank node each and their sources and drains on vctrl, which is an AC ground.
Hand transients at tt in band 8, with the gate bias forced from a source to find the best centring (1.10 V), gave segment slopes of 116, 144, 151, 147, 133 and 110 MHz/V over the six 75 mV steps from 0.35 to 0.8 V, a spread of 17.5 % against the ±8 % target.
Only the single-ended swing, about 0.45 V, sweeps each varactor across its C-V step, so the averaged capacitance changes over too narrow a range of vctrl.
Two varactor groups with gate biases 0.2 V and 0.3 V apart did not help (19 % and 21 %), because each group's averaged curve is already rounded at the top.

Each varactor now has its gate coupled to one tank node and its source and drain coupled to the other, both through 1.35 pF of cmim, so it sees the whole differential swing.
vctrl reaches the source and drain side through 10 kΩ, and the gate side is biased from the threshold replica.
With a forced gate bias of 1.15 V, the same run gave 130 to 139 MHz/V (4.1 %).

The large-signal centre of the step then needs about 0.575 V from gate to channel at tt, which puts the gate bias near 1.15 V.
A pmos current source into the replica has no headroom there, and a replica with its source on vmid gave 1.03 V and centred the curve near 0.5 V.
The replica's source is now on a ladder tap at 0.62 VDD, and the replica is fed from VDD through 10 kΩ, so that its gate, and the varactor gates, sit one threshold above that tap.

The ``vco`` bench at slow with these varactors (3 × 9 µm × 0.5 µm, 1.35 pF coupling) then gave a spread of 17.9 % in band 7, because the swing at that corner is only about 0.83 V.
The varactors were shortened to 0.35 µm (3 × 15 µm), with the replica at the same length, and the coupling capacitors grown to 2.4 pF.
The bench then gave 12.6 % at slow (band 7), 6.0 % at tt and 3.1 % at fast, so the slow corner still misses the 8 % that holds at tt.
