CI past its 120 minutes
=======================

The CI run of a5c6917 on a 2-core machine was stopped at 7200 s while signoff/macro.toml ran its
macro bench, the seventh of eight configurations. Here the clean-clone `.ci/run` of a66e43f had
taken 426.5 CPU minutes, against the 180 that the project aims at.

Cause: the whole-circuit benches simulated Magic's extraction of the drawn macro, in which every
finger of a drawn device is a device of its own: 392 PSP instances, where the schematic blocks had
about 245. ngspice spends most of such a run evaluating devices. The offset bench runs the macro 30
times and the gates bench two macros at once, so the rise landed on the longest benches.

Fix: the dogbone and crossings configurations (and the recorded runs in signoff/runs) simulate the
project's own netlist of each drawn cell, Magic's extraction with each device's parallel fingers
merged into one instance of ng fingers of their total width and junction areas
(dogbone_cv.merge, make build/merged/CELL.spice). signoff matches it against the schematic before
any bench runs. The macro goes from 392 MOS instances to 133 and OTA 2 from 115 to 15. The kit's
mismatch draws delvto with a sigma of A/sqrt(m l w) on the total width, so a merged device has the
spread of the mean of its fingers. The blocks' own configurations and the macro's keep Magic's
extraction finger by finger.

Two other changes were timed on the transfer deck at tt on the merged macro and not taken:
`.option xtrtol=7`, which keeps ngspice's transient tolerance at its default where it otherwise
drops to 1 for XSPICE devices, cut the time points from 100,641 to 62,575 but the run only from
about 520 s to 437 s, and KLU was slower than ngspice's own sparse solver.
