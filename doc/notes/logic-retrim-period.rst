Retrim period fixed at 16 refreshes
===================================

The first sequencer retook the trim counts when a 4-bit refresh counter equalled ``RETRIM_EVERY - 1``.
The counter wrapped at 16 whatever the parameter, so a build with ``RETRIM_EVERY`` of 2 would retrim once in 16 refreshes, not every other one.
This was found when the parameter was first set below 16 for the case ``refresh_wakes`` and before that case ran.

The counter now returns to zero on the refresh that is due for a retrim, and the decision is kept in ``retrim_due`` for that refresh's CHECK state.
A refresh that steps the band takes new counts anyway and does not retrim as well.
``cold_start_top`` checks one retrim in a standby of 10 ms with the default of 16, and ``refresh_wakes`` wakes the loop during a retrim with a build of 2.
