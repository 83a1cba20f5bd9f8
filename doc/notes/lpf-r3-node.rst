Third pole taken from the wrong node
====================================

The filter was first drawn with R3 from vz (the R2 and C2 node) to vctrl.
An AC run of that netlist, with the loop values of the architecture (Kvco 125 MHz/V, N 25.6, Icp 60 µA), gave a crossover of 0.25 MHz and a phase margin below zero.
Taken from vz, vctrl no longer sees the zero of R2 and C2, so the loop is left with two integrators.

R3 now runs from vcp to vctrl, the usual third-order filter.
The same run gave a crossover of 0.603 MHz, a phase margin of 58.9° and a closed-loop bandwidth of 1.02 MHz, against 0.60 MHz and 59° in the architecture's budgets.
