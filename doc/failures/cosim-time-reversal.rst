Icarus time reversal under d_cosim
==================================

With working OTAs the transfer bench printed "Error: time reversal in Icarus Shim VPI" 19 times, once near a clock edge in most conversions, and sign-off rejected the run.

Cause: ngspice rejects an analog step after the sequencer has already advanced to its end, and backs up by 0.01 to 0.73 ns. The Icarus shim reports a reversal whenever the backup is longer than one tick of the RTL time precision, which was 1 ps.

Fix: the RTL timescale is 1 ns / 1 ns. Every backup seen is shorter than one tick, so the shim holds the sequencer still, and the sequencer at 2 MHz loses nothing by a 1 ns grid. The sequencer testbench result was unchanged (failures = 0).
