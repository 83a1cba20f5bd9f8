Ten-cycle run: divider not 100 ps late
======================================

The ten-cycle run places the reference from the divider edges of a first pass with the pump off (now a 40 ns probe, see the note "Lock bench too long for CI"), so that the divider lags the reference by 100 ps on average over the ten cycles.
In the first hand run at tt (schematic) the mean lag came out at 18 ps.
The reference pulse was placed by its source, while the detector sees it after the 50 ohm source and the sg13g2_buf_2, which delay it by 82 ps.
The pump-off pass now runs the reference too (the detector is held in reset, so the pump stays off), the bench measures the buffer delay there, and the run with the pump on moves the source earlier by that delay.
