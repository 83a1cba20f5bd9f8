Testbench reset without an edge
===============================

The first Icarus testbench declared ``rst`` with the initial value 1.
A declaration's initial value does not give a rising edge, so the modulator's asynchronous reset never acted, and P read ``xxxx`` before the first clock edge in every RTL case of ``tests/test_mash.py``.
The testbench now starts with ``rst`` low and raises it 1 ns later from the first row of the stimulus.
The test also samples P before each rising edge and requires 0 in every cycle with ``rst`` high.
A copy of the RTL with a synchronous reset on P fails it, with P unknown before the first edge.
