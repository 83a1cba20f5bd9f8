Two-finger devices drawn a third too narrow
===========================================

LVS of the drawn ``pfd`` reported "XM21 is sg13_lv_pmos W=3 L=0.13 in the schematic and W=2 L=0.13 in the layout", and the same for every other 3 µm device.
The layout script splits devices wider than 2 µm into fingers and computed the finger width as ``w / nf`` in Tcl.
With the integer arguments 3 and 2 that expression is an integer division and gives 1 µm, while 2.5 µm and the even widths came out right.

The finger width is now computed in floating point, and every device matched.
