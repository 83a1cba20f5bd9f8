Ten-cycle run stalled at fast with the amplitude loop at rest
=============================================================

The lock bench's ten-cycle run (the pump-off probe ``ten_free`` and the run with the pump on, ``ten``) simulates the whole synthesizer on transistors.
Its tank starts from the operating point with a 300 µA kick at 100 ps, and the frequency is read from 12 ns on, once the tank has grown.

Failure
-------

In the whole CI run of commit 5375267 the probe at fast stopped with "Timestep too small; time = 9.90739e-10, timestep = 7.5e-24: trouble with node xip.xvco.xcsn.1".
The deck set no level for ``vreg``, so the run started it at the operating point.
There the still tank leaves the loop's amplifier at its highest output, 0.609 V at fast, while the anchors of the same run balanced the detector at 0.319 to 0.344 V.
With the regulated tail that far above its settled drive, the differential amplitude grew from 0.12 V at 0.5 ns to 1.09 V at 0.88 ns.
At 0.99 ns ``outn`` stood at 1.22 V and ``outp`` at 0.08 V, beyond the 1.05 V that the loop holds at fast, and the step collapsed at the node inside the cap_cmim from ``outn`` to the varactor node ``sn``.
This is the collapse that the vco bench's anchors step past by lowering ``vreg`` by 5 mV when their search tries a level far above the balance (note "Lock bench stops at fast in the oscillator's anchor run").

A rerun of the kept deck by hand stopped at the same time and node.
The same deck with ``vreg`` started at 0.3342 V, the anchors' level interpolated to band 6 and 0.571 V, ran the whole 40 ns in 9123 points and 174 s of analysis time.
Its amplitude was 1.045 V at 4 ns and 1.053 V at 40 ns, and the tank ran at 3.1937 GHz from 12 ns on.

Fix
---

The ten-cycle deck now starts ``vreg`` with an ``.ic`` at the level that the vco bench's anchors found at the lock band and vctrl (``vco_bench.regulation_level``), as the model bench's input fit does, and the loop runs free from there as in the anchors.
The fit has run the anchors already, so the level costs no run, and a rerun of the arm from ``fit.json`` (``makfrac.lock_rerun``) runs them first.
The deck refuses a level outside 0 V to VDD.
