Oscillator start state unsettled at slow-cold
=============================================

At the slow-cold crossing (ss at 1.14 V and -40 °C) the ``div2`` and ``divider`` benches stop before they count a cycle (``make crossings``, commit 93ff175, the divider run with uncommitted edits to the table script only, schematic).
Both measure the top oscillator frequency in band 15 at vctrl 0.8 V from the vco bench's settled start, and that point fails the bench's own settling check.
The two windows of 2.35 ns after the 1.5 ns lead read 112 ppm apart, against the limit of 100 ppm.
The anchor run of the same point gave a differential swing of 1.135 V.

A hand run of the failing point's deck, with its stop moved from 6.2 ns to 30 ns and nothing else changed (schematic, about 100 s of CPU), reproduced the +112 ppm between the first two windows.
The frequency kept rising in every later window, by 112 ppm in the second window and by 52 ppm in the eleventh, so it moves with a time constant of about 30 ns.
After 27 ns it stood 891 ppm above the first window, while the swing fell by only 1 mV.
A drift of this length fits the coupling networks of the varactor, gate and bank nodes (10 to 40 kΩ into a few pF), so at this crossing the interpolated start state leaves one of those nodes away from its settled mean.
The node has not been identified yet.

The vco bench at slow-cold was stopped by hand after band 5, because its sweep would reach the same point.
Up to there the two windows of every point differed by +43 to +53 ppm at 0.35 V and by +65 to +76 ppm at 0.8 V, against up to 41 ppm at the slow corner (``runs/vco.txt``). The drift is larger where the swing is larger (1.04 to 1.08 V here, 1.135 V at the failing point).

No fix has been made.
The check of 100 ppm is kept, because it is what keeps a frequency from an unsettled start out of the benches' figures.
Until the start state holds at slow-cold, the divide-by-2 and the divider have no figure at that crossing, and the vco bench will stop at the same point.
