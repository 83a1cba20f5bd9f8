Converter held by its cross-coupled pair
========================================

The ``div2`` bench, run by hand at a crossing of slow process and 1.14 V with -40 °C, gave a count error of 64 at 4.037 GHz, which is no output at all, while the divide-by-2 itself toggled at 2.02 GHz with 0.26 V of differential swing.
A hand transient of the converter alone at the same crossing and 2.02 GHz, with 130 mV amplitude on each input, showed the cause.
A weak cross-coupled pair then sat between the two second-stage outputs (a quarter of the second stage).
It held them at 0.55 to 1.14 V and 0 to 0.59 V, so the third stage never switched and the enable flop never saw a falling edge.
At this crossing the first stage gives only 0.46 V of swing, which leaves the second stage partly on, and any hysteresis there is enough to stop it.
A pair at a tenth of the second stage failed in the same way.

Removing the pair made the converter toggle, but the ``div2`` bench at slow then gave a duty cycle of 53.9 %.
Each side alone sees the single-ended CML waveform, whose rising edge (load resistor) and falling edge (tail current) differ in shape.

The cross-coupled pair now sits on the third-stage outputs, which are rail to rail, at a third of the third stage.
It averages each edge of one side with the opposite edge of the other, so both output edges see one rising and one falling input shape.
The third stage was doubled (6 µm P and 3 µm N in each stack), and the first stage was doubled (8 µm P, 4 µm N) for gain at 2 GHz.
With the hold pair of ``div2_cml`` widened at the same time (described in the note "Divide-by-2 settling into a balanced state"), the ``div2`` bench then gave a count error of 0 at tt, slow, fast and both crossings, with duty cycles of 50.8 % to 52.4 % at the converter output.
