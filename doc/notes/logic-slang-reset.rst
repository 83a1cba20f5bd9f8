Two reset signals on one flop
=============================

The lock detector's sampling flops and the divider-domain hold were first written with two asynchronous reset events, ``@(posedge ref_late or posedge rst or posedge rst_pfd)`` with ``if (rst || rst_pfd)``.
Icarus accepted it, but Yosys's read_slang stopped with "condition cannot be matched to any signal from the event list", because a flop has one asynchronous reset pin.

Each such flop now resets from one net that ORs the two resets (``clear`` in ``lock_detect``, ``hold_clear`` in ``div_control``).
The synthesis test in ``tests/test_logic.py`` maps the logic onto sg13g2_stdcell and fails on a latch or an unmapped cell.
