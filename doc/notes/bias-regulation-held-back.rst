Bandgap and regulation held back
================================

A bandgap reference in ``bias`` and an amplitude loop on the oscillator's tail were designed to hold the bandwidth trim across a supply and temperature step.
The reference held Vr within 1.2 % over the 27 supply, temperature and process points, and the loop held the tank swing within 1.2 % between the two conditions of ``bw_wake`` at each process (``runs/bias.txt``).
At slow the model bench printed a ``bw_wake`` of 0.791 MHz before signoff stopped it at its time limit, and at fast the oscillator runs gave a Kvco ratio of 1.05 between the wake and trim conditions, against 0.72 before.

The design is not in the product, because no bench run has given ``bw_wake`` with it.
The model bench stopped at fast on the oscillator input fit, since its AC run takes the operating point where the loop's amplifier rests at its highest output.
The vco bench at slow and fast, the divider, div2 and lock benches, and the settling of the amplitude loop after a start or a band step were not run.
Regulation also raised the vco bench's CPU at tt from about 800 s to 2622 s, because every anchor searches for the loop's balance.

To take it up again, merge the second parent of commit 15345c3, hold the loop's control at the anchors' level in the model bench's AC run, and rerun every bench at every corner.
