Converter stuck at small input swing
====================================

The first ``cml2cmos`` had a self-biased inverter on each input followed directly by a stacked tri-state inverter that also parked the output while disabled.
In a hand transient of the converter alone at slow (ss, 1.14 V, 125 °C), driven at 2.2 GHz with 200 mV peak-to-peak on each input through 50 Ω, the tri-state output stayed between 0 and 0.26 V and the converter gave no clock.
The first stage settles at its own trip point, but the stacked second stage switches at a different level, and the first stage's 0.32 V output swing around 0.58 V never crossed it.

The second stage is now a plain inverter with the same P/N ratio as the first, so its trip point follows the first stage's bias over corners, and the tri-state parking moved to a third stage where the signal is already rail to rail.
The first stage was doubled (4 µm P, 2 µm N) for gain at 2 GHz into the larger load.
The same hand run then toggled with a duty cycle of 46 % at 2.2 GHz, and at 1.64 GHz with 400 mV swing the output duty cycle was 48.5 % to 51.0 % over the three corners.
