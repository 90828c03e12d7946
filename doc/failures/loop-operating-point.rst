Loop bench operating point at the cross corners
===============================================

With the lower-noise OTA, `make crossings_sweep` ended SIGNOFF FAIL on the loop bench at fs, -40 C, 3.6 V: OTA 1's integrate loop at x = 0.9 had no DC solution (gmin and source stepping both failed), and ngspice's fallback, a transient start, left OTA 1 railed (vs 3.60 V, inn 6 mV), so no 0 dB crossing was found and every loop row of that corner had no value. A first repair, 1 TOhm from every node to ground (rshunt), solved that run but broke the integrate loop at x = 0 at ss, bcs, -40 C, 3.6 V in the same way.

Cause: in the integrate loops the summing node's only DC path is the OTA's own feedback, through the 100 MOhm across the capacitors and the 1 GH break, and the solver's start from zero reaches it or not depending on small changes in the circuit. The transient start cannot help, because the 1 GH break holds the loop open over it.

Fix: the deck gives starting values (.nodeset) for both OTAs' loops at their tt working points: summing nodes, electrodes and outputs, and each OTA's first-stage, tail and compensation nodes. They are released once the solve begins. The loop bench then solved directly, with no stepping and no transient start, at tt, slow, fast and the six cross corners that run it (`signoff sim CONFIG loop --corner C` on signoff/dogbone.toml, signoff/crossings.toml and signoff/runs/crossings_sweep.toml), and its figures at tt, slow and fast are the same to the last digit printed as without them.
