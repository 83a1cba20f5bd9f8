C3 set by the oscillator's control input
========================================

The filter first had a 2.8 pF C3, to make 3.1 pF at vctrl with an assumed 0.3 pF of varactor load.
An AC run of the ``vco`` schematic as it then stood (1.35 pF coupling capacitors), with en high and vctrl at 0.55 V, showed 3.11 pF on vctrl at 1 MHz.
The varactor channels reach vctrl through 10 kΩ feeds and carry coupling capacitors to the tank, which is at AC ground at the loop frequencies.
An AC run of ``lpf`` with that ``vco`` on vctrl (Kvco 125 MHz/V, N 25.6, Icp 60 µA, tt) gave a phase margin of 50.5° with the 2.8 pF C3, 58.1° with 0.3 pF and 59.0° with none.

The filter therefore has no C3 cmim, only its wire load, and the oscillator input provides the capacitance at vctrl.
The later ``vco`` schematic, with 2.4 pF coupling capacitors, shows 5.13 pF on vctrl at 1 MHz.
The same AC run with it gave a crossover of 0.562 MHz, a phase margin of 53.0° and a closed-loop bandwidth of 0.91 MHz, so the oscillator input now exceeds the 3.1 pF that the loop budgets allow at vctrl.
