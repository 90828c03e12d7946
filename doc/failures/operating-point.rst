Operating point of the whole circuit
====================================

Every whole-circuit bench failed gmin and source stepping and fell back to a transient operating point. The fallback started the circuit active, because the sequencer's bridges give 0 V before the first event and pd was active high, and then it powered down for 3.4 us before wake. The latches of the level shifters and of the bias start-up were left to whatever the fallback gave them.

Causes, found by solving the operating point of the transfer deck by hand:

- With pd at 0 V, OTA 1 has no feedback (M3 and both electrode switches are open) and rails at 3.28 V, and the Newton iteration does not find that state.
- Even with the macro held in power down, the C_V bottom plate, the C_F summing node and the sensor nodes are joined only through capacitors and off switches, so the matrix is near singular. It converged at tt but not under mismatch.

Fix:

- The analog side now runs on the sequencer's busy output (on_l) instead of pd. busy is exactly the inverse of pd, so nothing moves in time, but 0 V on the logic side now means power down. The lshift_pd cell's vddl-absent pull was moved to the other side of its latch, so outb (pd) still rises when vddl is lost.
- The whole-circuit decks set rshunt to 1 TOhm. 100 TOhm was not enough under mismatch. A held node at 2 V moves by about 1 uV in a hold.

The offset, current and transfer decks now solve the operating point by gmin stepping, with no fallback note.

Fallback again at fast
----------------------

After the OTA's output driver was widened to 28 fingers, every whole-circuit deck at fast (ff, 125 C, 3.6 V) fell back to a transient operating point again, and signoff noted it on transfer, ranges, wakeup, current and parasitic. The transient solution had the summing node at -0.12 V and OTA 2's summing node at 0.30 V. A deck with the earlier extracted core converged, and one with the earlier bias or the earlier sequencer did not, so the new extraction tipped it.

Cause: every logic line is 0 V before the first event, so M3 and the C_F reset are open in the operating point and both summing nodes float on junction leakage and rshunt alone.

Fix: benches/include/frontend.inc sets .nodeset at 0 V on both summing nodes, where the power-down clamps hold them once the sequencer is reset. The fast operating point then converges directly, and no run log of the `make signoff` run or of the clean-clone CI run holds a transient operating point. The figures at slow did not move (full scale 1.10277 V before and after).
