Divider bench stimulus cost as much as the divider
==================================================

The divider bench's plan transient (41 periods, about 280 ns at 50 points a tank cycle) took P from a six-bit counter of kit cells clocked by the rising edge of ``div``.
The counter had six sg13g2_dfrbp_1 and sixteen gates, 342 transistors, next to about 500 in the divider, sync, bias and the bench's own cells.
ngspice evaluates every transistor at every time point, switching or not, so the counter cost about as much as the circuit under test.
The bench took 1286 to 1444 s of ngspice CPU time a corner in the CI run on record (``runs/ci.txt``, schematic).
The fault ``sync_edge`` runs the same bench again at every corner.

Cause
-----

The stimulus was built from kit cells, so that the sync saw cell edges and a cell's drive on d0 to d3.
Only the last stage of the counter matters for that, and the flip-flops and decode before it added device evaluations without changing what the sync sees.

Fix
---

The counter now runs in Icarus through d_cosim (``tb/divider_plan.sv``, built by ``make rtl`` into ``build/rtl/divider_plan.vvp``).
It keeps the plan and the reset of the old counter: reset leaves the count at 63 (P = 13), the first rising edge of ``div`` after reset brings 0, P is ``count[4:1]`` up to 31, and from 32 on ``count[1:0]`` gives 21, 30, 22, 29.
The sync's ranks still start out holding ratio 31.

====================  ==================================================================
Stage                 Part
====================  ==================================================================
Clock                 sg13g2_buf_16 on ``div``, 10 fF wire load on its output
Sampling              adc_bridge with one threshold at VDD/2, 10 ps delay
Counter               d_cosim, 190 ps output delay
Bits                  dac_bridge with 50 ps edges, then 50 Ω into one sg13g2_buf_1 a bit
====================  ==================================================================

The input of sg13g2_buf_16 is 17.0 fF in the kit's typical Liberty file, about the same as the six clock pins of sg13g2_dfrbp_1 it replaces (6 × 2.8 fF).
In hand runs of the plan deck at tt stopped at 30 ns (schematic, ``runs/divider_speed.txt``), the ``div`` edges came 11.8 ps earlier than with the old counter when the bridge read ``div`` directly, and 1.4 to 1.8 ps earlier through the buffer.
The delays add up to what the old counter took from ``div`` to d0 to d3.
In the plan transient of the CI run at tt (schematic) the bits changed 250 to 450 ps after the rising edge of ``div``, 359 ps on average over 54 changes.
The new stimulus gives 361 to 367 ps in the test deck of ``test_plan_counter_through_bridges`` (tt, kit cells, pytest run at commit d983a1b), so P reaches the sync at the same point of the period.

ngspice lowers trtol to 1 once an XSPICE device is in the deck, so the plan deck sets ``.option xtrtol=7`` to keep the default truncation tolerance.
With it the plan transient of the bench at tt took 53,145 time points, against 53,038 with the old counter (schematic, ``runs/divider_speed.txt``).
The decks with a fixed ratio (``div_delay``, which the model and lock benches use) have no counter and are unchanged.

In the bench's runs at tt, slow and fast (schematic, ``runs/divider_speed.txt``) every period of the plan counted right, ``div_delay_ps`` moved by 1.2 to 2.6 ps and ``power_mw`` by 0.02 % at most.
The bench's ngspice CPU time fell from 1331, 1286 and 1444 s to 981, 982 and 922 s at tt, slow and fast, under a different load on the shared machine.
Stopped at 30 ns and run side by side, the CI run's plan deck at tt took 123.6 s and the bench's new deck 61.5 s, at 5,719 and 5,735 time points.
With the fault ``sync_edge`` applied, the bench at tt still counted 25 of 41 periods wrong, as in the CI run, in 804 s instead of 1213 s.

Repeated time points in a deck with bridges
-------------------------------------------

A small deck that drove ``div`` from a pulse source into the same bridges wrote 16 rows with the same time at two of the pulse's corners, and ``read_wrdata`` rejects a time that does not increase.
A sine through a kit buffer gives the same edges without the source's breakpoints, and the test deck now uses it.
The plan deck has no pulse source, and its runs at tt, slow and fast were read without this error.
