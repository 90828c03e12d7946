Parasitic bench cannot rerun the sequencer
==========================================

The first parasitic bench ran the conversion twice in one deck, with ``alterparam`` and ``reset`` between the runs. The second run stopped with "mismatched XSPICE/co-simulator input counts: 4/0".

Cause: ``reset`` rebuilds the d_cosim instance, and the Icarus shim does not load the sequencer again.

Fix: one run. The 16 pF is precharged to V_G by a switch and joins ecom in the C1 reset after the second conversion, when OTA 1 holds ecom near V_G, and the reads before and after are compared.

A slip in the first version of the fix left the precharge switch closed after the join, which tied ecom to 2.0 V through 200 Ohm and read 558 mV of shift. The precharge now has its own control.
