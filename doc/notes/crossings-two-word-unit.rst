Crossings table read a two-word unit as a failure
=================================================

``make crossings`` listed ``vco_band_overlap`` as "failed to run" at both crossings, although signoff had printed the row as met (0.755 and 0.886 band steps).
The table's pattern for a row's worst value allowed a unit of one word only, so "band steps" did not match and the row fell through to the failures.
The pattern now takes any unit up to the limit's bracket, and tests read a two-word unit, a one-word unit, a bare number and a line without a limit.
