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
