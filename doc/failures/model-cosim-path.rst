Model bench in a clone with capitals in its path
================================================

The first clean-clone CI run with the model bench failed model_agreement at every corner: the transistor conversion stopped with "/tmp/ci.grd3/main/build/rtl/sequencer.vvp: Unable to open input file". The working copy's path has no capitals, so no run there showed it.

Cause: the model's decks wrote the project's absolute path in place of $ROOT in the sequencer's d_cosim arguments, and ngspice lowercases those arguments.

Fix: dogbone_cv/decks.py puts the path from the run folder to the project in place of $ROOT, which is "../" steps and lowercase names only. The model bench then passed at tt in the same clone (0.069%).
