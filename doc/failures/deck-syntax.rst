Deck and testbench syntax slips
===============================

These cost a run each and are noted so they are not repeated.

- ``{vddl/2}`` inside ``.control`` is not expanded. Parameters needed there are passed with ``.csparam``.
- ``{vdd}`` inside a quoted ``.meas ... param`` expression gives "Syntax error: letter [{]". The bare name ``vdd`` works.
- After ``noise``, vectors made with ``let`` belong to the current noise plot and are lost at the next analysis. The noise bench reads every integrated result at the end as ``noiseN.onoise_total``.
- ``linearize`` makes a new plot, so later ``meas`` lines read the wrong vectors unless the plot is set back.
- Icarus rejected an enum assigned from a bit-vector. The sequencer now assigns its phase only from the enum names.
- The sequencer testbench first set its last-edge times inside an ``always`` block, which raced the first clock edge. They are now set in an ``initial`` block.
