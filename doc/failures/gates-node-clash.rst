Gates bench reset the sequencer
===============================

The first run of the gates bench at fs, -40 C, vddl 1.14 V, vdda 3.0 V never raised valid. The sequencer went to power down 2T into the first C1 reset, on the edge where rst_l fell, then woke again and did the same in every later conversion. Every measure after the wake failed, and the bench exited with an error, as it must. The same deck without the reference copy ran normally.

Cause: the reference copy read each real 1.2 V line through an adc_bridge and named the digital output of its rst buffer ``rst_n``, which is also the analog node of the sequencer's reset input. ngspice joined the two without a warning, so the reference's digital copy of rst_l drove the sequencer's reset.

Fix: every node of the reference copy now starts with ``ref_``, so none can meet a node of frontend.inc.
