Registered trim target read one edge late
=========================================

The trim target count (``target_trim``, the FREQ word times 1536 with four fraction bits) was first registered in the sequencer, from the register block's ``freq_word``.
The register then held the previous word's target on the edge that raises ``freq_write``, and the sequencer in LOCKED decides on that edge whether the new word lies between the kept counts.
So that the decision read the new target, the sequencer was made to wait one more edge for it.
The logic bench then failed 4 checks: in ``cold_start_middle`` and ``refresh_wakes``, a FREQ write outside the counts was followed by LOCKED on the next edge, so the bench saw "search rerun, locked after 0.004 us" and the band of the old word after the following standby.

The target is now computed in the register block from the written data and registered on the same edge as ``freq_word``, so both change together and the sequencer decides on the write's own edge as before.
The logic bench at commit fbe99a9 then passed with failures 0 and reset_unknowns 0.
