Unit lost at the centre of the nmos mirror array
================================================

The nmos mirror array is a grid of 5 rows by 11 units, filled from the centre outwards in pairs of slots that mirror each other through the centre.
With an odd number of rows and columns, the centre slot is its own mirror.
The two single units MND0 and MNR0 were given that slot as a pair, so MNR0 overwrote MND0.
LVS of the drawn pump then reported 56 nmos against 57, 9 gates on vn against 10 and 6 drains on pd against 7.

A slot that is its own mirror now holds a dummy, and the single units take the next pair.
The same LVS run then matched every device.

The array was later redrawn as 6 rows by 10 units, so that its taps stand symmetric about the centre, and that grid has no slot that is its own mirror.
