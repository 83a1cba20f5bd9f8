Plusargs ignored in d_cosim
===========================

The first d_cosim shell read K and F with ``$value$plusargs("K=%d")`` and ``("F=%d")``.
A hand run of a small deck with ``sim_args=["cosim.vvp" "+K=26" "+F=8388608"]`` gave a P sequence whose mean was 9.6, which belongs to the defaults K = 25 and F = 10066330, not to the 26.5 asked for.
No message was printed.
ngspice lowercases the strings in ``sim_args``, so the shell received ``+k=26``, and a probe module that read both spellings found only the lowercase one.
A second run showed that the file name is lowercased too (``Probe.vvp`` was looked up as ``probe.vvp``).

The shell now reads ``+k=``, ``+f=`` and ``+warmup=``, and the deck loads the compiled file by a bare lowercase name from its run folder.
``test_cosim_deck_matches_reference`` takes K and F from the deck's ``sim_args``, so a plusarg that is not read makes it fail.
