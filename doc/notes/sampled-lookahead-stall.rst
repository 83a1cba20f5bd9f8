Sampled plant stalled at a window crossing
==========================================

The first ``Plant`` hung when it was driven the way the logic bench drives it, asking ``next_event_time()`` and then calling ``advance_to()`` with that time.
vctrl was falling through vhi less the hysteresis.
The look-ahead found the crossing by root finding at time t, but the run to exactly t ended with vctrl a few units of the last place on the old side of the level, so no flag changed.
The next look-ahead started at t, found the crossing again at t, and the bench asked for the same time forever.
The same could happen to a divider edge, whose phase could end a hair short of its target.

Every step now looks for a crossing of a phase target, a window level or a pump rail up to 1 fs past its end, and takes one found there at the end of the step.
``test_window_flags_follow_vctrl`` drives the plant through both flags with ``next_event_time()`` and ``advance_to()`` in turn and checks vctrl at each change.
