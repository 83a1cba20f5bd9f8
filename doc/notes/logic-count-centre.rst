Band pick biased by count truncation
====================================

The first band search compared 16 times each count with the target count, both with four fraction bits.
In the closed-loop case ``cold_start_middle`` of the logic bench, a FREQ write to 3.2375 GHz (ratio 25.9) at the nominal bank picked band 8, while band 7's vmid frequency lies nearer (16.1 MHz against 19.1 MHz).
The counts over 512 cycles were 824 and 833 against a target of 828.8.
A count is the floor of the edges in its window, about half a count below its mean.
That bias lengthens the distance of the band below the target and shortens that of the band above, so the pick leaned toward the upper band by up to one count.

Every count now gets half a count added before it is compared (``4'b1000`` in the fraction bits), in the band search, in the trim's check of the target against the vlo and vhi counts, and in the sequencer's check of a FREQ write.
The same case then picked band 7.
