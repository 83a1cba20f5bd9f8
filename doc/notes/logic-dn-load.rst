Second load on dn
=================

The restart trial first sampled the detector's ``dn`` pin on the reference edge, beside the lock detector's own sampler.
In the flow the pin's port buffer then drove two flops, and the path to the lock detector's sampler missed its 0.3 ns bound by 0.8 ps at slow, and by 1.4 ps with the trial's path made false (``runs/flow.txt``, runs 4 and 5).
The trial now samples the detector's ``dnb`` on a pin of its own, so ``dn`` keeps one load.
